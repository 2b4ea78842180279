*******************************************************************************
* iobuf.sp  reference input buffer, replicas and CLK_OUT driver
*******************************************************************************

.subckt iobuf REF_CLK CKO CKI CLK_OUT CKF VDD VSS

*==============================================================================
* Reference input buffer
*==============================================================================
xin1  REF_CLK  refb  VDD VSS  inv1
xin2  refb     rb    VDD VSS  inv4

* wire estimate, equal to the wire on CKF so that rb and CKF see one load
crb   rb       VSS   5f

*==============================================================================
* Replica of the fbdiv CKF-to-CKR path
*==============================================================================
* fbdiv is modelled as one TSPC flop (clock to Q falling) and one inverter
* (dff and inv1). A flop cannot give a rising edge on every reference cycle,
* so its stages are copied here with D held low and the output stage clock
* held on, which lets qr follow rb on both edges.
* Device sizes must follow cells/dff.sch and the delay must be matched to the
* real fbdiv figure once fbdiv is drawn.

* input stage with D low, so x1r floats high while rb is high
xr1   s1r   VSS   VDD  VDD  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
xr2   x1r   rb    s1r  VDD  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
xr3   x1r   VSS   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* precharged stage. The gate of xr5 must stay on the floating x1r, because
* x1r droops by about 0.3 V as x2r falls and slows the edge as in the flop.
xr4   x2r   rb    VDD  VDD  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
xr5   x2r   x1r   s2r  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
xr6   s2r   rb    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u

* output stage, clock transistor held on so that yr also falls
xr7   yr    x2r   VDD  VDD  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
xr8   yr    VDD   s3r  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
xr9   s3r   x2r   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u

* dff output inverter
xr10  qr    yr    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
xr11  qr    yr    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u

* clock gate of the dff output stage, load on rb only
xd8   VSS   rb    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u

* fbdiv output inverter
xr12  qr    CKI   VDD VSS  inv1

* data gates of the flop that CKR feeds back to in fbdiv, load on CKI only
xd1   VDD   CKI   VDD  VDD  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
xd3   VSS   CKI   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

*==============================================================================
* CLK_OUT driver
*==============================================================================
* Two stages keep CLK_OUT in phase with CKO, so CLK_OUT is low in reset.
xo1   CKO   ckob  VDD VSS  inv4

* 12 fingers of 1.12u/0.74u, fanout of about 4 into buf_8 plus 100 fF
xo2p  CLK_OUT  ckob  VDD  VDD  sg13_lv_pmos w=13.44u l=0.13u ng=12 ad=2.554e-12 as=3.562e-12 pd=18.0u ps=26.5u
xo2n  CLK_OUT  ckob  VSS  VSS  sg13_lv_nmos w=8.88u  l=0.13u ng=12 ad=1.687e-12 as=2.353e-12 pd=13.4u ps=19.7u

*==============================================================================
* Replica of the input buffer
*==============================================================================
xf1   CLK_OUT  outb  VDD VSS  inv1
xf2   outb     CKF   VDD VSS  inv4

.ends iobuf
