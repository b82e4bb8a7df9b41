* CULDI system bench, fine range: the whole sensor and the aggressor with its logic on transistors, the stretch
* row tracking_fine_stretch (every corner). Netlist, search and records: benches/system.inc.
* The fine range's aggressor, culdi_agg_fine: a least unit of a sixteenth of the unit, a quarter of the wide
* aggressor's, so that the judged record's peak can be set within 80 +- 10 % (spice/culdi_agg.spice).
* First setting 56: on the wide aggressor the chosen fine settings ran from 7 (fast_cold) to 30 (slow_hot), four
* times fewer least units.
.param rsel=1
.control
set rn = fine
set fsv = 100
set tgt = 80
set tol = 5
set en = 56
.endc
xagg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig culdi_agg_fine
.include benches/system.inc
.end
