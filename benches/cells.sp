Orgat leaf cells

* ----------------------------------------------------------------------------
* cells.sp        function and timing of the leaf cells
* ----------------------------------------------------------------------------

* The ss corner replaces mos_tt, 25 and 1.2 below by mos_ss, 125 and 1.14, and ff by mos_ff, -40 and 1.26
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsupply = 1.2
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice

.option klu method=trap

VDD vdd 0 {vsupply}

* ----------------------------------------------------------------------------
* Combinational cells, latch and clock gate
* ----------------------------------------------------------------------------

* Gray-coded inputs, one change at the start of every 1 ns slot, a kit driver per pin
VA src_a 0 PWL(0n {vsupply} 1n {vsupply} 1.05n 0 3n 0 3.05n {vsupply} 5n {vsupply} 5.05n 0 7n 0
+ 7.05n {vsupply})
VB src_b 0 PWL(0n {vsupply} 2n {vsupply} 2.05n 0 6n 0 6.05n {vsupply})
VC src_c 0 PWL(0n {vsupply} 4n {vsupply} 4.05n 0 8n 0 8.05n {vsupply})

XDinv1_a a_inv1 src_a vdd 0 sg13g2_inv_1
Xinv1   a_inv1 y_inv1 vdd 0 inv1

XDinv4_a a_inv4 src_a vdd 0 sg13g2_inv_2
Xinv4   a_inv4 y_inv4 vdd 0 inv4

XDnand2_a a_nand2 src_a vdd 0 sg13g2_inv_1
XDnand2_b b_nand2 src_b vdd 0 sg13g2_inv_1
Xnand2  a_nand2 b_nand2 y_nand2 vdd 0 nand2

XDnor2_a a_nor2 src_a vdd 0 sg13g2_inv_1
XDnor2_b b_nor2 src_b vdd 0 sg13g2_inv_1
Xnor2   a_nor2 b_nor2 y_nor2 vdd 0 nor2

XDxor2_a a_xor2 src_a vdd 0 sg13g2_inv_1
XDxor2_b b_xor2 src_b vdd 0 sg13g2_inv_1
Xxor2   a_xor2 b_xor2 y_xor2 vdd 0 xor2

XDmux2_a a_mux2 src_a vdd 0 sg13g2_inv_1
XDmux2_b b_mux2 src_b vdd 0 sg13g2_inv_1
XDmux2_c c_mux2 src_c vdd 0 sg13g2_inv_1
Xmux2   a_mux2 b_mux2 c_mux2 y_mux2 vdd 0 mux2

XDtgmux2_a a_tgmux2 src_a vdd 0 sg13g2_inv_1
XDtgmux2_b b_tgmux2 src_b vdd 0 sg13g2_inv_1
XDtgmux2_c c_tgmux2 src_c vdd 0 sg13g2_inv_1
XDtgmux2_cn cn_tgmux2 c_tgmux2 vdd 0 sg13g2_inv_1
Xtgmux2 a_tgmux2 b_tgmux2 c_tgmux2 cn_tgmux2 y_tgmux2 vdd 0 tgmux2

XDfa_a a_fa src_a vdd 0 sg13g2_inv_1
XDfa_b b_fa src_b vdd 0 sg13g2_inv_1
XDfa_c c_fa src_c vdd 0 sg13g2_inv_1
Xfa     a_fa b_fa c_fa y_fas y_fac vdd 0 fa

XDlatch_a a_latch src_a vdd 0 sg13g2_inv_1
XDlatch_b b_latch src_b vdd 0 sg13g2_inv_1
Xlatch  a_latch b_latch y_latch vdd 0 latch

* clock gate: EN moves while CK is high, so GCK pulses at 3.25, 4.25 and 5.25 ns only
VCKG src_ckg 0 PWL(0n {vsupply} 0.25n {vsupply} 0.3n 0 0.75n 0 0.8n {vsupply} 1.25n {vsupply}
+ 1.3n 0 1.75n 0 1.8n {vsupply} 2.25n {vsupply} 2.3n 0 2.75n 0 2.8n {vsupply} 3.25n {vsupply}
+ 3.3n 0 3.75n 0 3.8n {vsupply} 4.25n {vsupply} 4.3n 0 4.75n 0 4.8n {vsupply} 5.25n {vsupply}
+ 5.3n 0 5.75n 0 5.8n {vsupply} 6.25n {vsupply} 6.3n 0 6.75n 0 6.8n {vsupply} 7.25n {vsupply}
+ 7.3n 0 7.75n 0 7.8n {vsupply} 8.25n {vsupply} 8.3n 0 8.75n 0 8.8n {vsupply})
XCKG ckg src_ckg vdd 0 sg13g2_inv_1
VENG src_eng 0 PWL(0n {vsupply} 2.5n {vsupply} 2.55n 0 5.5n 0 5.55n {vsupply})
XENG eng src_eng vdd 0 sg13g2_inv_1
Xicg   ckg eng y_icg vdd 0 icg

* loads: 5 fF and a unit inverter each, 20 fF on inv4
Cinv1    y_inv1    0 5f
XLinv1   y_inv1    z_inv1    vdd 0 inv1
Cnand2   y_nand2   0 5f
XLnand2  y_nand2   z_nand2   vdd 0 inv1
Cnor2    y_nor2    0 5f
XLnor2   y_nor2    z_nor2    vdd 0 inv1
Cxor2    y_xor2    0 5f
XLxor2   y_xor2    z_xor2    vdd 0 inv1
Cmux2    y_mux2    0 5f
XLmux2   y_mux2    z_mux2    vdd 0 inv1
Ctgmux2  y_tgmux2  0 5f
XLtgmux2 y_tgmux2  z_tgmux2  vdd 0 inv1
Cfas     y_fas     0 5f
XLfas    y_fas     z_fas     vdd 0 inv1
Cfac     y_fac     0 5f
XLfac    y_fac     z_fac     vdd 0 inv1
Clatch   y_latch   0 5f
XLlatch  y_latch   z_latch   vdd 0 inv1
Cicg     y_icg     0 5f
XLicg    y_icg     z_icg     vdd 0 inv1
Cinv4    y_inv4    0 20f
XLinv4   y_inv4    z_inv4    vdd 0 inv1

* ----------------------------------------------------------------------------
* Flip-flops at 1.5 GHz, then 20 ns clock phases, asynchronous set and reset
* ----------------------------------------------------------------------------

VCK src_ck 0 PWL(0n {vsupply} 2n {vsupply} 2.05n 0 2.3333n 0 2.3833n {vsupply}
+ 2.6667n {vsupply} 2.7167n 0 3n 0 3.05n {vsupply} 3.3333n {vsupply} 3.3833n 0 3.6667n 0
+ 3.7167n {vsupply} 4n {vsupply} 4.05n 0 4.3333n 0 4.3833n {vsupply} 4.6667n {vsupply}
+ 4.7167n 0 5n 0 5.05n {vsupply} 5.3333n {vsupply} 5.3833n 0 5.6667n 0 5.7167n {vsupply}
+ 6n {vsupply} 6.05n 0 6.3333n 0 6.3833n {vsupply} 6.6667n {vsupply} 6.7167n 0 7n 0
+ 7.05n {vsupply} 7.3333n {vsupply} 7.3833n 0 7.6667n 0 7.7167n {vsupply} 8n {vsupply} 8.05n 0
+ 8.3333n 0 8.3833n {vsupply} 8.6667n {vsupply} 8.7167n 0 9n 0 9.05n {vsupply}
+ 9.3333n {vsupply} 9.3833n 0 9.6667n 0 9.7167n {vsupply} 10n {vsupply} 10.05n 0 10.3333n 0
+ 10.3833n {vsupply} 10.6667n {vsupply} 10.7167n 0 11n 0 11.05n {vsupply} 11.3333n {vsupply}
+ 11.3833n 0 11.6667n 0 11.7167n {vsupply} 12n {vsupply} 12.05n 0 12.3333n 0 12.3833n {vsupply}
+ 12.6667n {vsupply} 12.7167n 0 13n 0 13.05n {vsupply} 13.3333n {vsupply} 13.3833n 0 13.6667n 0
+ 13.7167n {vsupply} 16n {vsupply} 16.05n 0 36n 0 36.05n {vsupply} 56n {vsupply} 56.05n 0 58n 0
+ 58.05n {vsupply} 58.5n {vsupply} 58.55n 0)
XCK ck src_ck vdd 0 sg13g2_inv_1
* data is a 1 GHz square wave from 2.25 ns, so D edges sit 83 ps or more from the CK edges
VD src_d 0 PWL(0n {vsupply} 0.05n 0 0.5n 0 0.55n {vsupply} 1n {vsupply}) r=0 td=2.25n
XD d src_d vdd 0 sg13g2_inv_1
VDN src_dn 0 PWL(0n 0 0.05n {vsupply} 0.5n {vsupply} 0.55n 0 1n 0) r=0 td=2.25n
XDN dn src_dn vdd 0 sg13g2_inv_1
VRN src_rn 0 PWL(0n {vsupply} 1.5n {vsupply} 1.55n 0 14n 0 14.05n {vsupply} 15n {vsupply}
+ 15.05n 0 57n 0 57.05n {vsupply} 57.5n {vsupply} 57.55n 0)
XRN rn src_rn vdd 0 sg13g2_inv_1

Xdff_a  d  ck q_dff_a vdd 0 dff
Xdff_b  dn ck q_dff_b vdd 0 dff
Xdffr_a d  ck rn q_dffr_a vdd 0 dffr
Xdffr_b dn ck rn q_dffr_b vdd 0 dffr
Xdffs_a d  ck rn q_dffs_a vdd 0 dffs
Xdffs_b dn ck rn q_dffs_b vdd 0 dffs
Cdff_a   q_dff_a   0 5f
XLdff_a  q_dff_a   z_dff_a   vdd 0 inv1
Cdff_b   q_dff_b   0 5f
XLdff_b  q_dff_b   z_dff_b   vdd 0 inv1
Cdffr_a  q_dffr_a  0 5f
XLdffr_a q_dffr_a  z_dffr_a  vdd 0 inv1
Cdffr_b  q_dffr_b  0 5f
XLdffr_b q_dffr_b  z_dffr_b  vdd 0 inv1
Cdffs_a  q_dffs_a  0 5f
XLdffs_a q_dffs_a  z_dffs_a  vdd 0 inv1
Cdffs_b  q_dffs_b  0 5f
XLdffs_b q_dffs_b  z_dffs_b  vdd 0 inv1

* ----------------------------------------------------------------------------
* Setup and hold sweep, data offset o from the clock in ps
* ----------------------------------------------------------------------------

* edges every 1 ns from 2 ns: setup at 3 and 5 ns, hold at 7 and 9 ns
VCKSDFF src_cks_dff 0 PWL(0n {vsupply} 2n {vsupply} 2.05n 0 2.4n 0 2.45n {vsupply} 3n {vsupply}
+ 3.05n 0 3.4n 0 3.45n {vsupply} 4n {vsupply} 4.05n 0 4.4n 0 4.45n {vsupply} 5n {vsupply}
+ 5.05n 0 5.4n 0 5.45n {vsupply} 6n {vsupply} 6.05n 0 6.4n 0 6.45n {vsupply} 7n {vsupply}
+ 7.05n 0 7.4n 0 7.45n {vsupply} 8n {vsupply} 8.05n 0 8.4n 0 8.45n {vsupply} 9n {vsupply}
+ 9.05n 0 9.4n 0 9.45n {vsupply} 10n {vsupply} 10.05n 0 10.4n 0 10.45n {vsupply})
XCKSDFF cks_dff src_cks_dff vdd 0 sg13g2_inv_4
VCKSDFFR src_cks_dffr 0 PWL(0n {vsupply} 2n {vsupply} 2.05n 0 2.4n 0 2.45n {vsupply}
+ 3n {vsupply} 3.05n 0 3.4n 0 3.45n {vsupply} 4n {vsupply} 4.05n 0 4.4n 0 4.45n {vsupply}
+ 5n {vsupply} 5.05n 0 5.4n 0 5.45n {vsupply} 6n {vsupply} 6.05n 0 6.4n 0 6.45n {vsupply}
+ 7n {vsupply} 7.05n 0 7.4n 0 7.45n {vsupply} 8n {vsupply} 8.05n 0 8.4n 0 8.45n {vsupply}
+ 9n {vsupply} 9.05n 0 9.4n 0 9.45n {vsupply} 10n {vsupply} 10.05n 0 10.4n 0 10.45n {vsupply})
XCKSDFFR cks_dffr src_cks_dffr vdd 0 sg13g2_inv_4
VCKSDFFS src_cks_dffs 0 PWL(0n {vsupply} 2n {vsupply} 2.05n 0 2.4n 0 2.45n {vsupply}
+ 3n {vsupply} 3.05n 0 3.4n 0 3.45n {vsupply} 4n {vsupply} 4.05n 0 4.4n 0 4.45n {vsupply}
+ 5n {vsupply} 5.05n 0 5.4n 0 5.45n {vsupply} 6n {vsupply} 6.05n 0 6.4n 0 6.45n {vsupply}
+ 7n {vsupply} 7.05n 0 7.4n 0 7.45n {vsupply} 8n {vsupply} 8.05n 0 8.4n 0 8.45n {vsupply}
+ 9n {vsupply} 9.05n 0 9.4n 0 9.45n {vsupply} 10n {vsupply} 10.05n 0 10.4n 0 10.45n {vsupply})
XCKSDFFS cks_dffs src_cks_dffs vdd 0 sg13g2_inv_4
VDS0 src_ds0 0 PWL(0n {vsupply} 2.91n {vsupply} 2.96n 0 4.91n 0 4.96n {vsupply} 7.09n {vsupply}
+ 7.14n 0 9.09n 0 9.14n {vsupply})
XDS0 ds0 src_ds0 vdd 0 sg13g2_inv_1
VDS1 src_ds1 0 PWL(0n {vsupply} 2.92n {vsupply} 2.97n 0 4.92n 0 4.97n {vsupply} 7.08n {vsupply}
+ 7.13n 0 9.08n 0 9.13n {vsupply})
XDS1 ds1 src_ds1 vdd 0 sg13g2_inv_1
VDS2 src_ds2 0 PWL(0n {vsupply} 2.93n {vsupply} 2.98n 0 4.93n 0 4.98n {vsupply} 7.07n {vsupply}
+ 7.12n 0 9.07n 0 9.12n {vsupply})
XDS2 ds2 src_ds2 vdd 0 sg13g2_inv_1
VDS3 src_ds3 0 PWL(0n {vsupply} 2.94n {vsupply} 2.99n 0 4.94n 0 4.99n {vsupply} 7.06n {vsupply}
+ 7.11n 0 9.06n 0 9.11n {vsupply})
XDS3 ds3 src_ds3 vdd 0 sg13g2_inv_1
VDS4 src_ds4 0 PWL(0n {vsupply} 2.95n {vsupply} 3n 0 4.95n 0 5n {vsupply} 7.05n {vsupply}
+ 7.1n 0 9.05n 0 9.1n {vsupply})
XDS4 ds4 src_ds4 vdd 0 sg13g2_inv_1
VDS5 src_ds5 0 PWL(0n {vsupply} 2.96n {vsupply} 3.01n 0 4.96n 0 5.01n {vsupply} 7.04n {vsupply}
+ 7.09n 0 9.04n 0 9.09n {vsupply})
XDS5 ds5 src_ds5 vdd 0 sg13g2_inv_1
VDS6 src_ds6 0 PWL(0n {vsupply} 2.97n {vsupply} 3.02n 0 4.97n 0 5.02n {vsupply} 7.03n {vsupply}
+ 7.08n 0 9.03n 0 9.08n {vsupply})
XDS6 ds6 src_ds6 vdd 0 sg13g2_inv_1
VDS7 src_ds7 0 PWL(0n {vsupply} 2.98n {vsupply} 3.03n 0 4.98n 0 5.03n {vsupply} 7.02n {vsupply}
+ 7.07n 0 9.02n 0 9.07n {vsupply})
XDS7 ds7 src_ds7 vdd 0 sg13g2_inv_1
VDS8 src_ds8 0 PWL(0n {vsupply} 2.99n {vsupply} 3.04n 0 4.99n 0 5.04n {vsupply} 7.01n {vsupply}
+ 7.06n 0 9.01n 0 9.06n {vsupply})
XDS8 ds8 src_ds8 vdd 0 sg13g2_inv_1
VDS9 src_ds9 0 PWL(0n {vsupply} 3n {vsupply} 3.05n 0 5n 0 5.05n {vsupply} 7n {vsupply} 7.05n 0
+ 9n 0 9.05n {vsupply})
XDS9 ds9 src_ds9 vdd 0 sg13g2_inv_1
VDS10 src_ds10 0 PWL(0n {vsupply} 3.01n {vsupply} 3.06n 0 5.01n 0 5.06n {vsupply}
+ 6.99n {vsupply} 7.04n 0 8.99n 0 9.04n {vsupply})
XDS10 ds10 src_ds10 vdd 0 sg13g2_inv_1
VDS11 src_ds11 0 PWL(0n {vsupply} 3.02n {vsupply} 3.07n 0 5.02n 0 5.07n {vsupply}
+ 6.98n {vsupply} 7.03n 0 8.98n 0 9.03n {vsupply})
XDS11 ds11 src_ds11 vdd 0 sg13g2_inv_1
VDS12 src_ds12 0 PWL(0n {vsupply} 3.03n {vsupply} 3.08n 0 5.03n 0 5.08n {vsupply}
+ 6.97n {vsupply} 7.02n 0 8.97n 0 9.02n {vsupply})
XDS12 ds12 src_ds12 vdd 0 sg13g2_inv_1

Xdff_0 ds0 cks_dff qs_dff_0 vdd 0 dff
Xdff_1 ds1 cks_dff qs_dff_1 vdd 0 dff
Xdff_2 ds2 cks_dff qs_dff_2 vdd 0 dff
Xdff_3 ds3 cks_dff qs_dff_3 vdd 0 dff
Xdff_4 ds4 cks_dff qs_dff_4 vdd 0 dff
Xdff_5 ds5 cks_dff qs_dff_5 vdd 0 dff
Xdff_6 ds6 cks_dff qs_dff_6 vdd 0 dff
Xdff_7 ds7 cks_dff qs_dff_7 vdd 0 dff
Xdff_8 ds8 cks_dff qs_dff_8 vdd 0 dff
Xdff_9 ds9 cks_dff qs_dff_9 vdd 0 dff
Xdff_10 ds10 cks_dff qs_dff_10 vdd 0 dff
Xdff_11 ds11 cks_dff qs_dff_11 vdd 0 dff
Xdff_12 ds12 cks_dff qs_dff_12 vdd 0 dff
Xdffr_0 ds0 cks_dffr vdd qs_dffr_0 vdd 0 dffr
Xdffr_1 ds1 cks_dffr vdd qs_dffr_1 vdd 0 dffr
Xdffr_2 ds2 cks_dffr vdd qs_dffr_2 vdd 0 dffr
Xdffr_3 ds3 cks_dffr vdd qs_dffr_3 vdd 0 dffr
Xdffr_4 ds4 cks_dffr vdd qs_dffr_4 vdd 0 dffr
Xdffr_5 ds5 cks_dffr vdd qs_dffr_5 vdd 0 dffr
Xdffr_6 ds6 cks_dffr vdd qs_dffr_6 vdd 0 dffr
Xdffr_7 ds7 cks_dffr vdd qs_dffr_7 vdd 0 dffr
Xdffr_8 ds8 cks_dffr vdd qs_dffr_8 vdd 0 dffr
Xdffr_9 ds9 cks_dffr vdd qs_dffr_9 vdd 0 dffr
Xdffr_10 ds10 cks_dffr vdd qs_dffr_10 vdd 0 dffr
Xdffr_11 ds11 cks_dffr vdd qs_dffr_11 vdd 0 dffr
Xdffr_12 ds12 cks_dffr vdd qs_dffr_12 vdd 0 dffr
Xdffs_0 ds0 cks_dffs vdd qs_dffs_0 vdd 0 dffs
Xdffs_1 ds1 cks_dffs vdd qs_dffs_1 vdd 0 dffs
Xdffs_2 ds2 cks_dffs vdd qs_dffs_2 vdd 0 dffs
Xdffs_3 ds3 cks_dffs vdd qs_dffs_3 vdd 0 dffs
Xdffs_4 ds4 cks_dffs vdd qs_dffs_4 vdd 0 dffs
Xdffs_5 ds5 cks_dffs vdd qs_dffs_5 vdd 0 dffs
Xdffs_6 ds6 cks_dffs vdd qs_dffs_6 vdd 0 dffs
Xdffs_7 ds7 cks_dffs vdd qs_dffs_7 vdd 0 dffs
Xdffs_8 ds8 cks_dffs vdd qs_dffs_8 vdd 0 dffs
Xdffs_9 ds9 cks_dffs vdd qs_dffs_9 vdd 0 dffs
Xdffs_10 ds10 cks_dffs vdd qs_dffs_10 vdd 0 dffs
Xdffs_11 ds11 cks_dffs vdd qs_dffs_11 vdd 0 dffs
Xdffs_12 ds12 cks_dffs vdd qs_dffs_12 vdd 0 dffs

Cdff_0 qs_dff_0 0 5f
Cdff_1 qs_dff_1 0 5f
Cdff_2 qs_dff_2 0 5f
Cdff_3 qs_dff_3 0 5f
Cdff_4 qs_dff_4 0 5f
Cdff_5 qs_dff_5 0 5f
Cdff_6 qs_dff_6 0 5f
Cdff_7 qs_dff_7 0 5f
Cdff_8 qs_dff_8 0 5f
Cdff_9 qs_dff_9 0 5f
Cdff_10 qs_dff_10 0 5f
Cdff_11 qs_dff_11 0 5f
Cdff_12 qs_dff_12 0 5f
Cdffr_0 qs_dffr_0 0 5f
Cdffr_1 qs_dffr_1 0 5f
Cdffr_2 qs_dffr_2 0 5f
Cdffr_3 qs_dffr_3 0 5f
Cdffr_4 qs_dffr_4 0 5f
Cdffr_5 qs_dffr_5 0 5f
Cdffr_6 qs_dffr_6 0 5f
Cdffr_7 qs_dffr_7 0 5f
Cdffr_8 qs_dffr_8 0 5f
Cdffr_9 qs_dffr_9 0 5f
Cdffr_10 qs_dffr_10 0 5f
Cdffr_11 qs_dffr_11 0 5f
Cdffr_12 qs_dffr_12 0 5f
Cdffs_0 qs_dffs_0 0 5f
Cdffs_1 qs_dffs_1 0 5f
Cdffs_2 qs_dffs_2 0 5f
Cdffs_3 qs_dffs_3 0 5f
Cdffs_4 qs_dffs_4 0 5f
Cdffs_5 qs_dffs_5 0 5f
Cdffs_6 qs_dffs_6 0 5f
Cdffs_7 qs_dffs_7 0 5f
Cdffs_8 qs_dffs_8 0 5f
Cdffs_9 qs_dffs_9 0 5f
Cdffs_10 qs_dffs_10 0 5f
Cdffs_11 qs_dffs_11 0 5f
Cdffs_12 qs_dffs_12 0 5f

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 59.2n 0 10p

let vmid = 0.5*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let failures = 0

* slot levels, 2 where the latch still holds its power-up state
compose slot_inv1    values 1 0 0 1 1 0 0 1 1
compose slot_inv4    values 1 0 0 1 1 0 0 1 1
compose slot_nand2   values 1 1 0 1 1 0 1 1 1
compose slot_nor2    values 1 0 0 0 0 0 0 1 1
compose slot_xor2    values 0 1 0 1 1 0 1 0 0
compose slot_mux2    values 0 1 1 0 1 1 0 0 0
compose slot_tgmux2  values 0 1 1 0 1 1 0 0 0
compose slot_fas     values 0 1 0 1 0 1 0 1 0
compose slot_fac     values 0 0 1 0 1 1 1 0 0
compose slot_latch   values 2 2 1 0 0 1 1 1 1

foreach node inv1 inv4 nand2 nor2 xor2 mux2 tgmux2 fas fac latch
  let expected = slot_$node
  let k = 0
  while k < 9
    let t = k*1n + 0.85n
    meas tran level find v(y_$node) at=$&t
    let e = expected[k]
    if ((e = 1) & (level < vhigh)) | ((e = 0) & (level > vlow))
      echo FAIL $node slot $&k level $&level
      let failures = failures + 1
    end
    let k = k + 1
  end
end

* clock gate pulses and no glitch while gated
compose pulses values 0 0 0 1 1 1 0 0 0
let k = 0
while k < 9
  let t = k*1n + 0.6n
  meas tran level find v(y_icg) at=$&t
  let e = pulses[k]
  if ((e = 1) & (level < vhigh)) | ((e = 0) & (level > vlow))
    echo FAIL icg cycle $&k level $&level
    let failures = failures + 1
  end
  let k = k + 1
end
meas tran glitch_early max v(y_icg) from=0 to=3.2n
meas tran glitch_late max v(y_icg) from=6.1n to=9n
if (glitch_early > vlow) | (glitch_late > vlow)
  echo FAIL icg glitch $&glitch_early $&glitch_late
  let failures = failures + 1
end

* inv4 edges into 20 fF, 10 to 90 %
let inv4_fall = -1
meas tran inv4_fall trig v(y_inv4) val=vhigh fall=1 targ v(y_inv4) val=vlow fall=1
let inv4_rise = -1
meas tran inv4_rise trig v(y_inv4) val=vlow rise=1 targ v(y_inv4) val=vhigh rise=1

* adder delays, one input moves a slot
let fa_delay = 0
let fa_a_s1 = -1
meas tran fa_a_s1 trig v(a_fa) val=vmid cross=1 td=1n targ v(y_fas) val=vmid cross=1 td=1n
let fa_delay = max(fa_delay, fa_a_s1)
let fa_b_s2 = -1
meas tran fa_b_s2 trig v(b_fa) val=vmid cross=1 td=2n targ v(y_fas) val=vmid cross=1 td=2n
let fa_delay = max(fa_delay, fa_b_s2)
let fa_b_c2 = -1
meas tran fa_b_c2 trig v(b_fa) val=vmid cross=1 td=2n targ v(y_fac) val=vmid cross=1 td=2n
let fa_delay = max(fa_delay, fa_b_c2)
let fa_a_s3 = -1
meas tran fa_a_s3 trig v(a_fa) val=vmid cross=1 td=3n targ v(y_fas) val=vmid cross=1 td=3n
let fa_delay = max(fa_delay, fa_a_s3)
let fa_a_c3 = -1
meas tran fa_a_c3 trig v(a_fa) val=vmid cross=1 td=3n targ v(y_fac) val=vmid cross=1 td=3n
let fa_delay = max(fa_delay, fa_a_c3)
let fa_c_s4 = -1
meas tran fa_c_s4 trig v(c_fa) val=vmid cross=1 td=4n targ v(y_fas) val=vmid cross=1 td=4n
let fa_delay = max(fa_delay, fa_c_s4)
let fa_c_c4 = -1
meas tran fa_c_c4 trig v(c_fa) val=vmid cross=1 td=4n targ v(y_fac) val=vmid cross=1 td=4n
let fa_delay = max(fa_delay, fa_c_c4)
let fa_a_s5 = -1
meas tran fa_a_s5 trig v(a_fa) val=vmid cross=1 td=5n targ v(y_fas) val=vmid cross=1 td=5n
let fa_delay = max(fa_delay, fa_a_s5)
let fa_b_s6 = -1
meas tran fa_b_s6 trig v(b_fa) val=vmid cross=1 td=6n targ v(y_fas) val=vmid cross=1 td=6n
let fa_delay = max(fa_delay, fa_b_s6)
let fa_a_s7 = -1
meas tran fa_a_s7 trig v(a_fa) val=vmid cross=1 td=7n targ v(y_fas) val=vmid cross=1 td=7n
let fa_delay = max(fa_delay, fa_a_s7)
let fa_a_c7 = -1
meas tran fa_a_c7 trig v(a_fa) val=vmid cross=1 td=7n targ v(y_fac) val=vmid cross=1 td=7n
let fa_delay = max(fa_delay, fa_a_c7)
let fa_c_s8 = -1
meas tran fa_c_s8 trig v(c_fa) val=vmid cross=1 td=8n targ v(y_fas) val=vmid cross=1 td=8n
let fa_delay = max(fa_delay, fa_c_s8)

* 1.5 GHz clock, 1 GHz data: every edge samples correctly
let i = 0
while i < 18
  let t = 2n + i*0.66667n
  let ts = t + 0.02n
  meas tran dlevel find v(d) at=$&ts
  let tq = t + 0.55n
  let e = dlevel > vmid
  let expected = e
  foreach node dff_a dffr_a dffs_a
    meas tran level find v(q_$node) at=$&tq
    if ((expected = 1) & (level < vhigh)) | ((expected = 0) & (level > vlow))
      echo FAIL $node edge $&i level $&level
      let failures = failures + 1
    end
  end
  let expected = 1 - e
  foreach node dff_b dffr_b dffs_b
    meas tran level find v(q_$node) at=$&tq
    if ((expected = 1) & (level < vhigh)) | ((expected = 0) & (level > vlow))
      echo FAIL $node edge $&i level $&level
      let failures = failures + 1
    end
  end
  let i = i + 1
end

* clock to Q at the 4 ns edge, data settled 250 ps either side
let dff_fall = -1
meas tran dff_fall trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dff_a) val=vmid fall=1 td=3.9n
let dff_rise = -1
meas tran dff_rise trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dff_b) val=vmid rise=1 td=3.9n
let dffr_fall = -1
meas tran dffr_fall trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dffr_a) val=vmid fall=1 td=3.9n
let dffr_rise = -1
meas tran dffr_rise trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dffr_b) val=vmid rise=1 td=3.9n
let dffs_fall = -1
meas tran dffs_fall trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dffs_a) val=vmid fall=1 td=3.9n
let dffs_rise = -1
meas tran dffs_rise trig v(ck) val=vmid rise=1 td=3.9n targ v(q_dffs_b) val=vmid rise=1 td=3.9n

* set and reset asserted with CK low (14 ns) and high (57 ns), released with CK high (57.5 ns)
foreach tcheck 14.9n 57.45n 58.3n
  foreach node dffr_a dffr_b
    meas tran level find v(q_$node) at=$tcheck
    if level > vlow
      echo FAIL $node reset at $tcheck
      let failures = failures + 1
    end
  end
  foreach node dffs_a dffs_b
    meas tran level find v(q_$node) at=$tcheck
    if level < vhigh
      echo FAIL $node set at $tcheck
      let failures = failures + 1
    end
  end
end

* the 56 ns edge loads 0 over 0, where the evaluate phase can dip QB
foreach node dff_a dffr_a dffs_a
  meas tran qpeak max v(q_$node) from=56n to=56.9n
  if qpeak > vlow
    echo FAIL $node glitch $&qpeak
    let failures = failures + 1
  end
end
meas tran glitch_dff max v(q_dff_a) from=56n to=56.9n

let reset_to_q = -1
meas tran reset_to_q trig v(rn) val=vmid fall=1 td=56.9n targ v(q_dffr_b) val=vmid fall=1 td=56.9n
let set_to_q = -1
meas tran set_to_q trig v(rn) val=vmid fall=1 td=56.9n targ v(q_dffs_a) val=vmid rise=1 td=56.9n

* 20 ns phases with data toggling: Q holds from 16 to 56 ns and after 58.5 ns
foreach node dff_a dffr_a dffs_a
  meas tran qmax max v(q_$node) from=16.6n to=56n
  meas tran qmin min v(q_$node) from=16.6n to=56n
  meas tran qend find v(q_$node) at=59.1n
  if qmax - qmin > vlow
    echo FAIL $node droop $&qmin $&qmax
    let failures = failures + 1
  end
  if qmax > vmid
    echo FAIL $node held the wrong level
    let failures = failures + 1
  end
  if qend < vmid
    echo FAIL $node last edge
    let failures = failures + 1
  end
end
foreach node dff_b dffr_b dffs_b
  meas tran qmax max v(q_$node) from=16.6n to=56n
  meas tran qmin min v(q_$node) from=16.6n to=56n
  meas tran qend find v(q_$node) at=59.1n
  if qmax - qmin > vlow
    echo FAIL $node droop $&qmin $&qmax
    let failures = failures + 1
  end
  if qmin < vmid
    echo FAIL $node held the wrong level
    let failures = failures + 1
  end
  if qend > vmid
    echo FAIL $node last edge
    let failures = failures + 1
  end
end

* setup and hold: the smallest offset that still captures, both data edges
* offsets are set at the sources, so the kit drivers' skew (CK minus data) is measured and added
meas tran ck_pin when v(cks_dff)=vmid rise=2
meas tran d_pin when v(ds9)=vmid rise=1
let pin_skew = ck_pin - d_pin
foreach cell dff dffr dffs
  let setup_rise = 1
  let setup_fall = 1
  let hold_rise = 1
  let hold_fall = 1
  let open_sr = 1
  let open_sf = 1
  let open_hr = 1
  let open_hf = 1
  let k = 0
  while k < 13
    let o = 90e-12 - k*10e-12
    meas tran q3 find v(qs_{$cell}_$&k) at=3.6n
    meas tran q5 find v(qs_{$cell}_$&k) at=5.6n
    meas tran q7 find v(qs_{$cell}_$&k) at=7.6n
    meas tran q9 find v(qs_{$cell}_$&k) at=9.6n
    if open_sr & (q3 > vhigh)
      let setup_rise = o
    else
      let open_sr = 0
    end
    if open_sf & (q5 < vlow)
      let setup_fall = o
    else
      let open_sf = 0
    end
    if open_hr & (q7 < vlow)
      let hold_rise = o
    else
      let open_hr = 0
    end
    if open_hf & (q9 > vhigh)
      let hold_fall = o
    else
      let open_hf = 0
    end
    let k = k + 1
  end
  let setup = max(setup_rise, setup_fall) + pin_skew
  let hold = max(hold_rise, hold_fall) - pin_skew
  echo $cell setup $&setup hold $&hold, at the sources $&setup_rise $&setup_fall $&hold_rise $&hold_fall
  if (setup_rise = 1) | (setup_fall = 1) | (hold_rise = 1) | (hold_fall = 1)
    echo FAIL $cell does not capture at the widest offset
    let failures = failures + 1
  end
end

echo inv4 edges $&inv4_rise $&inv4_fall
echo fa delay $&fa_delay
echo dff clock to Q $&dff_rise $&dff_fall
echo dffr clock to Q $&dffr_rise $&dffr_fall
echo dffs clock to Q $&dffs_rise $&dffs_fall
echo RN to Q with CK high $&reset_to_q $&set_to_q
echo Q glitch at a 0 over 0 edge $&glitch_dff
* a timing measure that found no event keeps its preset -1
foreach name inv4_fall inv4_rise fa_a_s1 fa_b_s2 fa_b_c2 fa_a_s3 fa_a_c3 fa_c_s4 fa_c_c4 fa_a_s5 fa_b_s6 fa_a_s7 fa_a_c7 fa_c_s8 dff_fall dff_rise dffr_fall dffr_rise dffs_fall dffs_rise reset_to_q set_to_q
  let value = $name
  if value < 0
    echo FAIL $name found no event
    let failures = failures + 1
  end
end

if failures > 0
  echo CELLS FAIL $&failures
  quit 1
end
echo CELLS PASS
.endc

.end
