# Synthesis of the aggressor control logic to sg13g2_stdcell, written as a SPICE
# subcircuit for the transistor benches.
#
#   TMPDIR=/tmp yosys -c scripts/synth_agg_ctrl.tcl      (from the project root)
#
# Output: build/spice/culdi_agg_ctrl.spice with
#   .subckt culdi_agg_ctrl vdd vss clk rst_n mode d0 d1 d2 d3 d4 d5 d6 d7 trig
# Every instance's pins follow the kit's SPICE cell (.subckt line of
# sg13g2_stdcell.spice), supplies included: the cells are read back as blackboxes
# whose port lists are copied from those .subckt lines, so write_spice prints the
# SPICE port order, not the Liberty pin order.

if {[info exists ::env(PDK_ROOT)]} { set pdk_root $::env(PDK_ROOT) } else { set pdk_root /opt/pdk }
set sc      $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $sc/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cells   $sc/spice/sg13g2_stdcell.spice
set out     build/spice
file mkdir $out

# Blackbox stubs with the SPICE port order, one module per .subckt of the kit.
set fin  [open $cells]
set fout [open $out/sg13g2_stdcell_spice_ports.v w]
puts $fout "// generated from sg13g2_stdcell.spice: port order of each .subckt"
while {[gets $fin line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set ports [regexp -all -inline {\S+} $ports]
        puts $fout "(* blackbox *) module $name ([join $ports {, }]);"
        foreach p $ports { puts $fout "  inout $p;" }
        puts $fout "endmodule"
    }
}
close $fin
close $fout

# Wrapper: scalar ports, supplies first, in the order the analog netlist uses.
set fw [open $out/culdi_agg_ctrl_wrap.v w]
puts $fw {module culdi_agg_ctrl (inout vdd, inout vss, input clk, input rst_n, input mode,
  output d0, output d1, output d2, output d3, output d4, output d5, output d6, output d7,
  output trig);
  culdi_agg_ctrl_rtl u (.clk(clk), .rst_n(rst_n), .mode(mode),
    .d({d7, d6, d5, d4, d3, d2, d1, d0}), .trig(trig));
endmodule}
close $fw

yosys read_verilog -sv rtl/culdi_agg_ctrl.sv
yosys rename culdi_agg_ctrl culdi_agg_ctrl_rtl
yosys read_verilog $out/culdi_agg_ctrl_wrap.v
yosys hierarchy -check -top culdi_agg_ctrl
yosys synth -flatten -top culdi_agg_ctrl
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
# Constants, if any survive, come from tie cells (their supplies are tied below).
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -enumerate -pattern x% t:*
yosys read_verilog -lib $out/sg13g2_stdcell_spice_ports.v
yosys hierarchy -top culdi_agg_ctrl

# Tie every cell's supply pins to the module's supply ports.
yosys select -write $out/culdi_agg_ctrl.cells culdi_agg_ctrl/t:sg13g2_*
set fc [open $out/culdi_agg_ctrl.cells]
set names [split [string trim [read $fc]] "\n"]
close $fc
yosys cd culdi_agg_ctrl
foreach n $names {
    set c [lindex [split $n /] end]
    yosys connect -port $c VDD vdd
    yosys connect -port $c VSS vss
}
yosys cd
# One net one name: split buses so no alias is left as a 0 V jumper.
yosys splitnets
yosys opt_clean -purge
yosys check -assert
# A .subckt, not a top-level netlist.
yosys setattr -mod -unset top culdi_agg_ctrl
yosys stat -liberty $liberty
yosys write_spice -neg vss -pos vdd $out/culdi_agg_ctrl.spice
yosys write_verilog -noattr $out/culdi_agg_ctrl_syn.v
