* CULDI system bench: the whole sensor reading the aggressor's di/dt, both ranges.
* Watched rail: {vcore} -> 0.05 nH, 0.05 ohm -> primary -> vagg (aggressor, with its own 5 pF + 8 ohm decoupling);
* aggressor ground on its own 0.05 nH and 0.05 ohm. clk 250 MHz from 50 ohm with 50 ps edges; rst_n low for the first
* 8 clocks from 1 kohm; mode and en from 1 kohm sources.
* Per range: (1) .ac gives the sensor's own -3 dB frequency fc (scripts/bw.tcl, the same code as the ac bench);
* (2) short repeat-mode records choose en for a band-limited peak of 80 +- 10 % of full scale (design review D8),
* at most four records: en = 32 (wide) or 3 (fine), then scaled by 80 / peak (or one step where that rounds to the same en); (3) a random-mode record, 8 reset clocks and 64 clocks.
* Post: scripts/post_system.tcl (track_wide, track_fine, peak_pct, droop_pct); it prints no tracking figure for a
* range whose chosen peak lies outside 80 +- 10 %.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.include spice/culdi_agg.spice
.include build/spice/culdi_agg_ctrl.spice
* The stdcell aggressor sets the time step; SPICE's default relative tolerance keeps a 290 ns record near 10 minutes.
.options reltol=1e-3
.param rsel=0 mode=0 b0=1 b1=1 b2=1 b3=1 b4=1 b5=1
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
vcore vcs 0 dc {vcore} ac 1
lcore vcs ncore1 0.05n
rcore ncore1 ncore2 0.05
vsense ncore2 p1 0
xtb vsup p1 vagg rngsrc pin culdi_tb
lgnd vssagg ngnd 0.05n
rgnd ngnd 0 0.05
xagg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 trig culdi_agg
vclk clks 0 pulse(0 {vcore} 1n 50p 50p 1.95n 4n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 32n 0 32.1n {vcore})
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
.control
* Control variables are kept with 'set' (a vector made by 'let' stays in the plot that was current then).
foreach r 0 1
  if $r = 0
    set rn = wide
    set fsv = 500
    set en = 32
    set acf = sys_ac_wide.txt
    set repf = sys_rep_wide.txt
    set randf = sys_rand_wide.txt
  else
    set rn = fine
    set fsv = 100
    set en = 3
    set acf = sys_ac_fine.txt
    set repf = sys_rep_fine.txt
    set randf = sys_rand_fine.txt
  end
  alterparam rsel = $r
  alterparam mode = 0
  reset
  ac dec 40 20meg 20g
  wrdata $acf v(pin) i(vsense)
  set fc = `tclsh $ROOT/scripts/bw.tcl $acf`
  echo "fc_$rn: $fc Hz"
  set tries = 0
  set done = 0
  while $done = 0
    foreach k 0 1 2 3 4 5
      let bit = floor($en/2^$k) - 2*floor($en/2^($k+1))
      alterparam b$k = $&bit
    end
    reset
    tran 10p 48n 0 20p
    linearize i(vsense)
    wrdata $repf i(vsense)
    set pk = `tclsh $ROOT/scripts/peak.tcl $repf $fc $fsv --skip 34e-9`
    echo "repeat record $rn: en = $en, band-limited peak $pk % of full scale"
    let ntries = $tries + 1
    set tries = "$&ntries"
    let stop = (abs($pk - 80) <= 10) + ($tries >= 4)
    if stop > 0
      set done = 1
    else
      let nen = nint($en*80/$pk)
      * the aggressor is compressive: where scaling leaves en where it was, step by one towards 80 %
      if nen = $en
        let nen = $en + (80 - $pk)/abs(80 - $pk)
      end
      if nen > 63
        let nen = 63
      end
      if nen < 1
        let nen = 1
      end
      set en = "$&nen"
    end
  end
  echo "en_$rn = $en"
  alterparam mode = 1
  reset
  tran 10p 290n 0 20p
  linearize v(pin) i(vsense) v(vagg) v(vssagg)
  let vaggd = v(vagg) - v(vssagg)
  wrdata $randf v(pin) i(vsense) vaggd
end
.endc
.end
