* Cells with sizes at and past the limits of secgm/spice.tcl's subckt reader
* edge reads: m=1, w and l just above 0, m written as 2.0
.subckt edge a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=0.001 l=1e-3 m=1
x2 a b a b sky130_fd_pr__nfet_01v8 w=4 l=1 m=2.0
.ends
.subckt m_zero a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1 m=0
.ends
.subckt m_negative a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1 m=-2
.ends
.subckt m_fraction a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1
+ m=2.5
.ends
.subckt w_zero a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=0 l=1
.ends
.subckt l_negative a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=-1
.ends
.subckt w_word a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=wide l=1
.ends
.subckt l_huge a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1e999
.ends
.subckt twice a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1
x1 b a b a sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
.subckt m_hex a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1 m=0x10
.ends
.subckt no_ends a b
x1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1
