* CULDI system bench, fine range: the whole sensor and the aggressor with its logic on transistors, the stretch
* row tracking_fine_stretch (every corner). Netlist, search and records: benches/system.inc.
* First setting 14 (3.5 former units): the chosen fine settings ran from 7 (fast_cold) to 30 (slow_hot).
.param rsel=1
.control
set rn = fine
set fsv = 100
set tgt = 80
set tol = 5
set en = 14
.endc
.include benches/system.inc
.end
