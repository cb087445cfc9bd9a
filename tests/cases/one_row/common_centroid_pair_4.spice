* common_centroid_pair_4: pattern DAABBBBAAAABBBBAAD, pfet_01v8_lvt, W/L 2.6/0.5 um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt common_centroid_pair_4 DA DB GA GB S VDD
XM0 S VDD S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.741 as=0.364 pd=5.77 ps=2.88
XM1 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM2 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM3 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM4 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM5 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM6 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM7 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM8 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM9 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM10 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM11 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM12 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM13 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM14 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM15 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM16 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.364 pd=2.88 ps=2.88
XM17 S VDD S VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.5 ad=0.364 as=0.741 pd=2.88 ps=5.77
.ends common_centroid_pair_4
