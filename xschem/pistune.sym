v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/biquad.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/core_rail.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/freq_dac.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/q_dac.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/q_rail.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/out_buffer.spice]
.include [file normalize [file dirname [abs_sym_path pistune.sym]]/../netlist/pistune.spice]
)"
}
V {}
S {}
E {}
L 4 -140 -140 140 -140 {}
L 4 140 -140 140 140 {}
L 4 140 140 -140 140 {}
L 4 -140 140 -140 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -100 -140 -100 {}
L 4 140 -20 160 -20 {}
L 4 140 20 160 20 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 0 -140 0 {}
L 4 -160 20 -140 20 {}
L 4 -160 40 -140 40 {}
L 4 -160 60 -140 60 {}
L 4 -160 80 -140 80 {}
L 4 -160 100 -140 100 {}
L 4 -160 120 -140 120 {}
L 4 -160 140 -140 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vref dir=in sim_pinnumber=3}
B 5 -162.5 -122.5 -157.5 -117.5 {name=inp dir=in sim_pinnumber=4}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inn dir=in sim_pinnumber=5}
B 5 157.5 -22.5 162.5 -17.5 {name=voutp dir=out sim_pinnumber=6}
B 5 157.5 17.5 162.5 22.5 {name=voutn dir=out sim_pinnumber=7}
B 5 -162.5 -62.5 -157.5 -57.5 {name=fcode5 dir=in sim_pinnumber=8}
B 5 -162.5 -42.5 -157.5 -37.5 {name=fcode4 dir=in sim_pinnumber=9}
B 5 -162.5 -22.5 -157.5 -17.5 {name=fcode3 dir=in sim_pinnumber=10}
B 5 -162.5 -2.5 -157.5 2.5 {name=fcode2 dir=in sim_pinnumber=11}
B 5 -162.5 17.5 -157.5 22.5 {name=fcode1 dir=in sim_pinnumber=12}
B 5 -162.5 37.5 -157.5 42.5 {name=fcode0 dir=in sim_pinnumber=13}
B 5 -162.5 57.5 -157.5 62.5 {name=qcode4 dir=in sim_pinnumber=14}
B 5 -162.5 77.5 -157.5 82.5 {name=qcode3 dir=in sim_pinnumber=15}
B 5 -162.5 97.5 -157.5 102.5 {name=qcode2 dir=in sim_pinnumber=16}
B 5 -162.5 117.5 -157.5 122.5 {name=qcode1 dir=in sim_pinnumber=17}
B 5 -162.5 137.5 -157.5 142.5 {name=qcode0 dir=in sim_pinnumber=18}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {vref} -135 -86 0 0 0.2 0.2 {}
T {inp} -135 -126 0 0 0.2 0.2 {}
T {inn} -135 -106 0 0 0.2 0.2 {}
T {voutp} 135 -26 0 1 0.2 0.2 {}
T {voutn} 135 14 0 1 0.2 0.2 {}
T {fcode5} -135 -66 0 0 0.2 0.2 {}
T {fcode4} -135 -46 0 0 0.2 0.2 {}
T {fcode3} -135 -26 0 0 0.2 0.2 {}
T {fcode2} -135 -6 0 0 0.2 0.2 {}
T {fcode1} -135 14 0 0 0.2 0.2 {}
T {fcode0} -135 34 0 0 0.2 0.2 {}
T {qcode4} -135 54 0 0 0.2 0.2 {}
T {qcode3} -135 74 0 0 0.2 0.2 {}
T {qcode2} -135 94 0 0 0.2 0.2 {}
T {qcode1} -135 114 0 0 0.2 0.2 {}
T {qcode0} -135 134 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.3 0.3 {}
T {@name} -40 5 0 0 0.2 0.2 {}
