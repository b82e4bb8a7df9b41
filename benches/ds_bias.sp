* CULDI datasheet bench (stated, not gated): what the chip must provide, by the midband transfer |H(20 MHz)| on each
* range (mV per mA/ns, from .ac: a 1 A ac current in the primary, H = V(pin) / (j 2 pi f I)).
*   (1) the bias current: 40, 45, 50, 55 and 60 uA into ibias (gain_R_ibNN);
*   (2) its source resistance: 1 Mohm (the bench's), 200 kohm and 50 kohm across the 50 uA source (gain_R_rsNNNNk);
*   (3) the range pin's DC level: 0 to vdd in tenths (gain_rngNN, NN = tenths of vdd; wide below, fine above).
* The bench environment of spice/culdi_tb.spice written out here, so that the bias source can be altered: supply
* lead 0.5 nH and 0.1 ohm each side, range pin from 1 kohm, the kit's analog pad (iovdd {viovdd}), 1 nH bond,
* 1 uF DC block, 50 ohm.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.param ibu=50 ribk=1000 vrk=0
vvdd vsup 0 {vdd}
lvdd vsup nvdd 0.5n
rvdd nvdd vdd 0.1
lvss vss nvss 0.5n
rvss nvss 0 0.1
ibias vdd ibias dc {ibu*1u}
ribias vdd ibias {ribk*1k}
vrng rngsrc 0 {vrk*vdd/10}
rrng rngsrc range 1k
iprim 0 pa dc 0 ac 1
rprim pa 0 10k
vsense pa p1 0
xcoil p1 0 coilp coiln vss culdi_coil
xdut vdd vss ibias coilp coiln range out culdi
xpad vss vdd 0 iovdd out padres sg13g2_IOPadAnalog
vio iovdd 0 {viovdd}
lbond out nbond 1n
cblock nbond pin 1u
rload pin 0 50
.global sub!
vsub sub! 0 0
.control
foreach r 0 10
  alterparam vrk = $r
  foreach k 40 45 50 55 60
    alterparam ibu = $k
    reset
    ac lin 1 20meg 20meg
    let h = mag(v(pin))/(2*pi*20e6*mag(i(vsense)))*1e9
    let hv = h
    if $r = 0
      echo "gain_wide_ib$k = $&hv"
    else
      echo "gain_fine_ib$k = $&hv"
    end
  end
  alterparam ibu = 50
  foreach k 200 50
    alterparam ribk = $k
    reset
    ac lin 1 20meg 20meg
    let h = mag(v(pin))/(2*pi*20e6*mag(i(vsense)))*1e9
    let hv = h
    if $r = 0
      echo "gain_wide_rs$k = $&hv"
    else
      echo "gain_fine_rs$k = $&hv"
    end
  end
  alterparam ribk = 1000
end
foreach r 0 1 2 3 4 5 6 7 8 9 10
  alterparam vrk = $r
  reset
  ac lin 1 20meg 20meg
  let h = mag(v(pin))/(2*pi*20e6*mag(i(vsense)))*1e9
  let hv = h
  echo "gain_rng$r = $&hv"
end
.endc
.end
