iobuf bench: path delays and static offset of CLK_OUT against REF_CLK
*******************************************************************************
* iobuf.sp  iobuf delays with the fbdiv stand-in
*******************************************************************************

*==============================================================================
* Corner
*==============================================================================
* Corner runs replace these five lines (ss: mos_ss res_wcs cap_wcs 125 1.14,
* ff: mos_ff res_bcs cap_bcs -40 1.26).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2

*==============================================================================
* Cells and block
*==============================================================================
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.include ../spice/iobuf.sp


.include iobuf_paths.sp

.end
