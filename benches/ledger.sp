* CULDI headroom ledger (design review D6, D13): Vds - Vdsat of every amplifying device and current source of the
* signal path, at the full-scale peaks of each range. The primary current ramps at +full scale for 3 ns, then at
* -full scale for 3 ns; Vds and the kit model's own saturation voltage (PSP vdss) are read 2.5 ns into each ramp,
* when the chain has settled. Switches and the range inverter are in triode by design and are not listed; the bias
* devices do not swing and are in the operating-point table of the corner-by-block document.
* Prints, per range R (wide, fine): room_amp_R_mv, room_rga_R_mv, room_rgb_R_mv, room_drv_R_mv (the least room of
* each block's devices at either peak, in mV; the amplifier's fine-range bleed sources, on for fine only, with the
* amplifier), and room_mv (the least of all); each device's room is echoed. The 3 sigma offsets do not reach
* these devices' operating points: every stage is coupled to the next through cap_cmim.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param fs=5e8 rsel=0
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
iprim 0 pa pwl(0 0 1n 0 4n {fs*3n} 7n 0 8n 0)
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.control
let worst = 9
alterparam fs=5e8
alterparam rsel=0
reset
save @n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vds] @n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vds] @n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vds] @n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vds] @n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vdss]
tran 5p 8n 0 10p
linearize
let w_amp = 9
let room = abs(@n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm1.nsg13_lv_nmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm2.nsg13_lv_nmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm3.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm4.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm5.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xamp.xm6.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room_amp_wide_mv = 1000*w_amp
let worst = (w_amp lt worst)*w_amp + (w_amp ge worst)*worst
let w_rga = 9
let room = abs(@n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrga.xma.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrga.xmb.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrga.xm7.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrga.xm8.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room_rga_wide_mv = 1000*w_rga
let worst = (w_rga lt worst)*w_rga + (w_rga ge worst)*worst
let w_rgb = 9
let room = abs(@n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrgb.xma.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrgb.xmb.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrgb.xm7.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xrgb.xm8.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room_rgb_wide_mv = 1000*w_rgb
let worst = (w_rgb lt worst)*w_rgb + (w_rgb ge worst)*worst
let w_drv = 9
let room = abs(@n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xdrv.xmf.nsg13_lv_nmos: $&rmin V"
let w_drv = (rmin lt w_drv)*rmin + (rmin ge w_drv)*w_drv
let room = abs(@n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room wide xdrv.xms.nsg13_lv_nmos: $&rmin V"
let w_drv = (rmin lt w_drv)*rmin + (rmin ge w_drv)*w_drv
let room_drv_wide_mv = 1000*w_drv
let worst = (w_drv lt worst)*w_drv + (w_drv ge worst)*worst
print room_amp_wide_mv room_rga_wide_mv room_rgb_wide_mv room_drv_wide_mv
setplot const
alterparam fs=1e8
alterparam rsel=1
reset
save @n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vds] @n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vds] @n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xmb1.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xmb1.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xamp.xmb2.nsg13_lv_pmos[vds] @n.xtb.xdut.xamp.xmb2.nsg13_lv_pmos[vdss]
save @n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vds] @n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vds] @n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vds] @n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vdss]
save @n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vds] @n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vdss]
tran 5p 8n 0 10p
linearize
let w_amp = 9
let room = abs(@n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm1.nsg13_lv_nmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xamp.xm2.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm2.nsg13_lv_nmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm3.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm4.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm5.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xm6.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xmb1.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xmb1.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xmb1.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room = abs(@n.xtb.xdut.xamp.xmb2.nsg13_lv_pmos[vds]) - abs(@n.xtb.xdut.xamp.xmb2.nsg13_lv_pmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xamp.xmb2.nsg13_lv_pmos: $&rmin V"
let w_amp = (rmin lt w_amp)*rmin + (rmin ge w_amp)*w_amp
let room_amp_fine_mv = 1000*w_amp
let worst = (w_amp lt worst)*w_amp + (w_amp ge worst)*worst
let w_rga = 9
let room = abs(@n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xma.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrga.xma.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xmb.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrga.xmb.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrga.xm7.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room = abs(@n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrga.xm8.nsg13_lv_nmos: $&rmin V"
let w_rga = (rmin lt w_rga)*rmin + (rmin ge w_rga)*w_rga
let room_rga_fine_mv = 1000*w_rga
let worst = (w_rga lt worst)*w_rga + (w_rga ge worst)*worst
let w_rgb = 9
let room = abs(@n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xma.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrgb.xma.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xmb.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrgb.xmb.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrgb.xm7.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room = abs(@n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xrgb.xm8.nsg13_lv_nmos: $&rmin V"
let w_rgb = (rmin lt w_rgb)*rmin + (rmin ge w_rgb)*w_rgb
let room_rgb_fine_mv = 1000*w_rgb
let worst = (w_rgb lt worst)*w_rgb + (w_rgb ge worst)*worst
let w_drv = 9
let room = abs(@n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xdrv.xmf.nsg13_lv_nmos: $&rmin V"
let w_drv = (rmin lt w_drv)*rmin + (rmin ge w_drv)*w_drv
let room = abs(@n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vds]) - abs(@n.xtb.xdut.xdrv.xms.nsg13_lv_nmos[vdss])
let rpk = room[700]
let rnk = room[1300]
let rmin = (rpk lt rnk)*rpk + (rpk ge rnk)*rnk
echo "room fine xdrv.xms.nsg13_lv_nmos: $&rmin V"
let w_drv = (rmin lt w_drv)*rmin + (rmin ge w_drv)*w_drv
let room_drv_fine_mv = 1000*w_drv
let worst = (w_drv lt worst)*w_drv + (w_drv ge worst)*worst
print room_amp_fine_mv room_rga_fine_mv room_rgb_fine_mv room_drv_fine_mv
setplot const
let room_mv = 1000*worst
print room_mv
.endc
.end
