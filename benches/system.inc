* CULDI system benches, the part that system_wide.sp and system_fine.sp share: the whole sensor reading the
* aggressor's di/dt on one range. The deck sets .param rsel (0 wide, 1 fine) and, in a .control part before this
* file, the variables rn (wide or fine), fsv (the range's full scale, mA/ns), en (the first aggressor setting),
* and tgt and tol: the search aims at a peak of tgt +- tol % of full scale, within 80 +- 10.
* Watched rail: {vcore} -> 0.05 nH, 0.05 ohm -> primary -> vagg (aggressor, with its own 5 pF + 8 ohm decoupling);
* aggressor ground on its own 0.05 nH and 0.05 ohm. clk 250 MHz from 50 ohm with 50 ps edges; rst_n low for the
* first trst from 1 kohm; mode and the enables en0..en7 from 1 kohm sources. The setting en (1 to 255) is the
* enable word: the aggressor's load in least units (spice/culdi_agg.spice: a quarter of the unit on the wide
* range's aggressor culdi_agg, a sixteenth on the fine range's culdi_agg_fine).
* (1) .ac gives the sensor's own -3 dB frequency fc (scripts/bw.tcl, the same code as the ac bench).
* (2) Repeat-mode records, 1 reset clock and 3.75 clocks (19 ns), find a setting whose band-limited peak is near
*     tgt % of full scale (design review D8), the scale of this corner's aggressor for step (3), and the record
*     of the rail's droop (sys_repv_R.txt): the first at the deck's en, each next one from scripts/en_search.tcl,
*     which keeps the settings tried, never runs one twice, stops within tgt +- tol or at the tried setting
*     nearest tgt (within 80 +- 10 first) when none is left between, and copies the chosen record to
*     sys_rep_R.txt. Its peak is taken from 8 ns, over the edges at 9, 13 and 17 ns (falling, rising and
*     falling outputs; the first edge after reset, at 5 ns, is left out; the rising outputs draw the peak).
* (3) The judged random-mode record (8 reset clocks and 64 clocks, 290 ns; judged from 40 ns): its setting from
*     the aggressor's model (scripts/en_model.tcl, model/culdi_agg_model.sv) over the record's whole length, scaled
*     by the chosen repeat record's peak at this corner (design review R9, W5: the 80 +- 10 % window is the judged
*     record's, whose peak comes late, so no short pre-run can read it).
* (4) The record is checked: outside 80 +- 10 % it is run once more at the next setting, from its own peak
*     (en_model.tcl --from rand), and the post judges the last record. The repeat record stays for droop.
* Post: scripts/post_system.tcl --range R (track_R, peak_pct or peak_pct_fine of the judged record, rep_peak_pct_R,
* droop_pct, droop_rep_pct); it prints no tracking figure where the judged record's peak lies outside 80 +- 10 %.
* Run cost: only the four vectors that the scripts read are kept (.save). The time step is held to 20 ps so that
* the 10 ps linearized record keeps the di/dt of the 100-200 ps current edges; reltol 1e-3 over the kit's 1e-4
* (the stdcell aggressor sets the time step). rshunt: 1 pS from every node to ground; without it, at -40 C
* the nodes between off transistors (gate stacks, flop internals) are so weakly tied that the solver re-pivots
* its matrix at nearly every step (slow_cold ran twice as long as slow_hot).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.include spice/culdi_agg.spice
.include build/spice/culdi_agg_ctrl.spice
.options reltol=1e-3 rshunt=1e12
.param mode=0 trst=32n b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
vcore vcs 0 dc {vcore} ac 1
lcore vcs ncore1 0.05n
rcore ncore1 ncore2 0.05
vsense ncore2 p1 0
xtb vsup p1 vagg rngsrc pin culdi_tb
lgnd vssagg ngnd 0.05n
rgnd ngnd 0 0.05
* the aggressor itself, xagg (culdi_agg or culdi_agg_fine), is placed by the range's deck
vclk clks 0 pulse(0 {vcore} 1n 50p 50p 1.95n 4n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {trst} 0 {trst+0.1n} {vcore})
rrst rsts rst_n 1k
vmode modes 0 {mode*vcore}
rmode modes mode 1k
ven0 ens0 0 {b0*vcore}
ren0 ens0 en0 1k
ven1 ens1 0 {b1*vcore}
ren1 ens1 en1 1k
ven2 ens2 0 {b2*vcore}
ren2 ens2 en2 1k
ven3 ens3 0 {b3*vcore}
ren3 ens3 en3 1k
ven4 ens4 0 {b4*vcore}
ren4 ens4 en4 1k
ven5 ens5 0 {b5*vcore}
ren5 ens5 en5 1k
ven6 ens6 0 {b6*vcore}
ren6 ens6 en6 1k
ven7 ens7 0 {b7*vcore}
ren7 ens7 en7 1k
.save v(pin) i(vsense) v(vagg) v(vssagg)
.control
* Control variables are kept with 'set' (a vector made by 'let' stays in the plot that was current then).
set acf = sys_ac_{$rn}.txt
set tryf = sys_try_{$rn}.txt
set histf = sys_search_{$rn}.txt
set repf = sys_rep_{$rn}.txt
set repvf = sys_repv_{$rn}.txt
set randf = sys_rand_{$rn}.txt
set randif = sys_randi_{$rn}.txt
ac dec 40 20meg 20g
wrdata $acf v(pin) i(vsense)
set fc = `tclsh $ROOT/scripts/bw.tcl $acf`
echo "note: $rn range, reference pole at $fc Hz"
alterparam mode = 0
alterparam trst = 4n
set done = 0
set found = 0
set runs = 0
while $done = 0
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor($en/2^$k) - 2*floor($en/2^($k+1))
    alterparam b$k = $&bit
  end
  reset
  tran 10p 19n 0 20p
  linearize i(vsense) v(vagg) v(vssagg)
  let vaggd = v(vagg) - v(vssagg)
  wrdata $tryf i(vsense)
  wrdata sys_tryv_{$rn}_{$en}.txt vaggd
  set nx = `tclsh $ROOT/scripts/en_search.tcl $tryf $histf $en $fc $fsv --out $repf --skip 8n --target $tgt --tol $tol`
  * en_search.tcl ends the search within 8 records; a ninth means that it failed (it then prints nothing)
  let nruns = $runs + 1
  set runs = "$&nruns"
  if nruns > 8
    set done = 1
  end
  let nxv = $nx
  if nxv < 0
    set done = 1
    set found = 1
  end
  let nxv = abs(nxv)
  set en = "$&nxv"
end
if $found = 1
  * (3) The judged record's setting from the aggressor's model (scripts/en_model.tcl): the chosen repeat record's
  * peak sets the scale at this corner, the model's random-mode record over the judged part (from 40 ns, as the
  * post's --skip) the setting.
  shell cp sys_tryv_{$rn}_{$en}.txt $repvf
  set prep = `tclsh $ROOT/scripts/peak.tcl $repf $fc $fsv --skip 8n`
  echo "en_rep_$rn = $en"
  echo "peak_rep_pct_$rn = $prep"
  set enr = `tclsh $ROOT/scripts/en_model.tcl $fc $fsv --from rep --en $en --pct $prep`
  set tries = 0
  set done = 0
  while $done = 0
    foreach k 0 1 2 3 4 5 6 7
      let bit = floor($enr/2^$k) - 2*floor($enr/2^($k+1))
      alterparam b$k = $&bit
    end
    alterparam mode = 1
    alterparam trst = 32n
    reset
    tran 10p 290n 0 20p
    linearize v(pin) i(vsense) v(vagg) v(vssagg)
    let vaggd = v(vagg) - v(vssagg)
    wrdata $randf v(pin) i(vsense) vaggd
    wrdata $randif i(vsense)
    set prand = `tclsh $ROOT/scripts/peak.tcl $randif $fc $fsv --skip 40n`
    echo "note: $rn range, random-mode record at setting $enr: band-limited peak $prand % of full scale"
    let ntries = $tries + 1
    set tries = "$&ntries"
    let prv = $prand
    * (4) One retry at the next setting when the record misses 80 +- 10 %; the post judges the last record.
    if abs(prv - 80) <= 10
      set done = 1
    end
    if ntries >= 2
      set done = 1
    end
    if $done = 0
      shell cp $randf sys_rand_{$rn}_first.txt
      set enr = `tclsh $ROOT/scripts/en_model.tcl $fc $fsv --from rand --en $enr --pct $prand`
    end
  end
  echo "en_$rn = $enr"
  echo "records_$rn = $tries"
else
  echo "error: the aggressor setting search of the $rn range failed; no random-mode record"
end
.endc
