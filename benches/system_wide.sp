* CULDI system bench, wide range: the whole sensor and the aggressor with its logic on transistors, the rows
* tracking_wide (every corner) and function_typ (tt). Netlist, search and records: benches/system.inc.
* First setting 96 (24 former units): the chosen wide settings ran from 35 (fast_cold) to 190 (slow_hot).
* The search aims at 75 +- 3 % of full scale: the rail droop grows with the peak and reached 20.1 % of vcore at
* 81 % at tt (design review D5 allows 20 %).
.param rsel=0
.control
set rn = wide
set fsv = 500
set tgt = 75
set tol = 3
set en = 96
.endc
xagg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig culdi_agg
.include benches/system.inc
.end
