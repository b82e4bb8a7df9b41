* CULDI datasheet bench (stated, not gated): the pin after a change of the range pin, both ways, with no primary
* current. The range pin is driven from a 1 kohm source with a 100 ps edge at 20 ns: wide to fine, then (a second
* transient) fine to wide. Each stage output drives a coupling capacitor whose far side relaxes with a 10 us time
* constant, and the pin sits behind the bench's 1 uF DC block into 50 ohm (50 us): a DC step in the chain passes on
* to the pin as an offset that decays with those time constants.
* Prints, for each direction D (wf: wide to fine, fw: fine to wide):
*   pinstep_D_mv: the pin's offset step, its level 200 ns after the edge less its level before the edge (mV);
*   pinpk_D_mv: the largest |pin - its level before the edge| after the edge (mV, the switching transient);
*   settle_D_ns: time after the edge until the pin stays within 1 % of full scale (1 mV at the pin, either range)
*                of its level before the edge, over the record (2 us after the edge);
*   pinend_D_mv: |pin - its level before the edge| at the record's end (mV; settle_D_ns holds only when below 1).
* Bench environment: spice/culdi_tb.spice (supply lead, 50 uA bias from 1 Mohm, the kit's analog pad, bond, DC block).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param r0=0 r1=1
vvdd vsup 0 {vdd}
vrng rngsrc 0 pwl(0 {r0*vdd} 20n {r0*vdd} 20.1n {r1*vdd})
rprim p1 0 10k
xtb vsup p1 0 rngsrc pin culdi_tb
.save v(pin)
.control
foreach dir 1 2
  if $dir = 2
    alterparam r0=1
    alterparam r1=0
    reset
  end
  tran 10p 2.02u 0 200p
  meas tran pin0 find v(pin) at=19.5n
  meas tran pin200 find v(pin) at=220n
  let dev = abs(v(pin) - pin0)
  let after = time ge 20n
  let pinstep = 1000*(pin200 - pin0)
  let pinpk = 1000*vecmax(dev*after)
  let over = (dev gt 1m)*after
  let tlast = vecmax(time*over)
  let settle = (tlast gt 20n)*(tlast - 20n)*1e9
  let pinend = 1000*dev[length(dev)-1]
  if $dir = 1
    let pinstep_wf_mv = pinstep
    let pinpk_wf_mv = pinpk
    let settle_wf_ns = settle
    let pinend_wf_mv = pinend
    print pinstep_wf_mv pinpk_wf_mv settle_wf_ns pinend_wf_mv
  else
    let pinstep_fw_mv = pinstep
    let pinpk_fw_mv = pinpk
    let settle_fw_ns = settle
    let pinend_fw_mv = pinend
    print pinstep_fw_mv pinpk_fw_mv settle_fw_ns pinend_fw_mv
  end
end
.endc
.end
