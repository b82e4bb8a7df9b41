* culdi_tb: the bench environment around the sensor, shared by every bench that holds it.
* Sensor supply: vsup (the deck's {vdd} source) through 0.5 nH and 0.1 ohm; vss on its own 0.5 nH and 0.1 ohm to
* bench ground. ibias: 50 uA from vdd with 1 Mohm across it. range: from the deck's source rngsrc through 1 kohm.
* Pin: the kit's sg13g2_IOPadAnalog (iovdd {viovdd}), a 1 nH bond wire, a 1 uF DC block and the 50 ohm load.
* The primary's ends p1 and p2 and the 50 ohm node pin are ports; the substrate is tied to bench ground.
.global sub!
vsub sub! 0 0
.subckt culdi_tb vsup p1 p2 rngsrc pin
lvdd vsup nvdd 0.5n
rvdd nvdd vdd 0.1
lvss vss nvss 0.5n
rvss nvss 0 0.1
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
rrng rngsrc range 1k
xcoil p1 p2 coilp coiln vss culdi_coil
xdut vdd vss ibias coilp coiln range out culdi
xpad vss vdd 0 iovdd out padres sg13g2_IOPadAnalog
vio iovdd 0 {viovdd}
lbond out nbond 1n
cblock nbond pin 1u
rload pin 0 50
.ends culdi_tb
