* common_centroid_pair_1: pattern DABBAABBAABBAABBAD, nfet_01v8, W/L 5/1 um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt common_centroid_pair_1 DA DB GA GB S VSS
XM0 DA VSS DA VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.425 as=0.7 pd=10.57 ps=5.28
XM1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM6 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM8 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM9 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM10 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM11 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM12 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM13 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM14 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM15 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM16 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM17 DA VSS DA VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.7 as=1.425 pd=5.28 ps=10.57
.ends common_centroid_pair_1
