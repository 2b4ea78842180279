* Orgat regulator start-up bench
* ============================================================================
* ldo_start.sp           Regulator start from EN and the ring's start
* ============================================================================

* Included after a header that gives the kit models, the cells, the ldo
* subcircuits, the ring or its model on VRR, .param vdd, .temp, the EN and
* START times (t_en, t_start), the run's end (t_stop), its largest step
* (t_max), en_high (1 has EN high from the operating point on) and preload
* (1 places the start load, 0 holds it off).
.csparam t_stop = {t_stop}
.csparam t_max  = {t_max}

* ---- Supplies and drivers --------------------------------------------------

vddl   VDDL  0  {vdd}
vddk   VDDK  0  {vdd}
vss    VSS   0  0

ven    ENI   0  PWL(0 {vdd * en_high} {t_en} {vdd * en_high} {t_en + 20n} {vdd})
vst    STI   0  PWL(0 0 {t_start} 0 {t_start + 60p} {vdd})
vpr    PRI   0  PWL(0 {vdd * (1 - preload)} {t_start} {vdd * (1 - preload)} {t_start + 60p} {vdd})
vb0    BAND0 0  0
vb1    BAND1 0  0

xden   EN     ENI  VDDK VSS  sg13g2_buf_1
xdst   START  STI  VDDK VSS  sg13g2_buf_1
xdpr   PRE    PRI  VDDK VSS  sg13g2_buf_1

* ---- Regulator and start load ----------------------------------------------

xldo   EN VDDL VRING VSS  ldo
xpre   PRE VRING VSS  ldo_preload

* Zero-volt source that reads the ring's current
vmr    VRING VRR  0

.option klu method=trap

.control
set num_threads=1
save v(vring) i(vmr) i(vddl) v(xldo.vf) v(xldo.pg)
tran 1n $&t_stop 0 $&t_max
wrdata ldo_start.txt v(vring) i(vmr) i(vddl)
quit 0
.endc
