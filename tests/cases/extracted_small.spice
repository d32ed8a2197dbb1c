* hand-written extraction: two fingers of one pfet (drain and source swapped between them), a
* lone nfet, one MIM unit with its parasitic, one dummy MIM
.subckt small a b g vdda vssa
X0 a g b vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X1 b g a vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X2 a g vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X4 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 b a 2.45751e-14
C1 a vssa 1.5e-15
.ends small
