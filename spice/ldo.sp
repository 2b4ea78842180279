* ============================================================================
* ldo.sp                 PMOS-pass regulator for the ring supply
* ============================================================================

.subckt ldo EN VDD VRING VSS

* ---- Bias core -------------------------------------------------------------

* Beta multiplier. Its current is set by RS and the 1:8 ratio of MNA to
* MNB, not by VDD.
* MPC, MPD: long channel for mirror accuracy at 1.14 V headroom
xmpc   NB   PB   VDD  VDD  sg13_lv_pmos w=1u  l=1u   ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd   PB   PB   VDD  VDD  sg13_lv_pmos w=1u  l=1u   ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNA, MNB: W/L 2 near weak inversion at about 9 uA, long for matching
xmna   NB   NB   VSS  VSS  sg13_lv_nmos w=2u  l=1u   ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb   PB   NB   RS   VSS  sg13_lv_nmos w=2u  l=1u   ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* RS: about 13 kOhm, sets the PTAT current
xrs    RS   VSS  VSS  rppd w=0.5u l=25u m=1 b=0

* ---- Enable and start-up ---------------------------------------------------

* MPEN: minimum size, only holds the mirror off
xmpen  PB   EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPSU takes its source from EN, so the start-up path is dead while the
* regulator is off. Long and weak, so MNSU wins once NB is up.
xmpsu  SU   NB   EN   VDD  sg13_lv_pmos w=0.3u l=2u   ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MNSU: strong against MPSU
xmnsu  SU   NB   VSS  VSS  sg13_lv_nmos w=1u  l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNST: weak kick, long channel to limit the start-up current
xmnst  PB   SU   VSS  VSS  sg13_lv_nmos w=0.3u l=1u  ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- Reference -------------------------------------------------------------

* The PTAT current drops across RR and a weak-inversion diode (CTAT). The
* PTAT part is left dominant on purpose, so VRING rises at the slow hot
* corner where the ring is slowest. Note that only about 110 mV then
* remains across the pass device at 1.14 V, which puts it in triode.
* MPE: copy of the core current, same size as MPD
xmpe   VR   PB   VDD  VDD  sg13_lv_pmos w=1u  l=1u   ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* RR: about 37 kOhm, sets VR to about 0.60 V at tt
xrr    VR   VX   VSS  rppd w=0.5u l=70u m=1 b=0
* MNV: W/L 20 for weak inversion and a negative temperature slope
xmnv   VX   VX   VSS  VSS  sg13_lv_nmos w=10u l=0.5u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Reference filter ------------------------------------------------------

* RF: about 2 MOhm of rhigh, CF: 4 pF, corner near 20 kHz
xrf    VR   VF   VSS  rhigh w=0.5u l=610u m=1 b=0
xcf    VF   VSS  cap_cmim w=51.5e-6 l=51.5e-6 m=1

* ---- Error amplifier -------------------------------------------------------

* The core moves with VDD, and through the tail that ripple reaches the
* pass device unfiltered. RT and CT (about 330 kOhm, 0.9 pF) filter the tail
* gate above 500 kHz, which gains about 6 dB of rejection at 2 MHz.
xrt    NB   NBF  VSS  rhigh w=0.5u l=100u m=1 b=0
xct    NBF  VSS  cap_cmim w=25e-6 l=25e-6 m=1
* MNT: twice the core device, tail of about 18 uA
xmnt   TAIL NBF  VSS  VSS  sg13_lv_nmos w=2u  l=1u   ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MN1, MN2: wide for gm in weak inversion, 0.5 um for matching
xmn1   PD1  FB   TAIL VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn2   PG   VF   TAIL VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MPD1: dummy diode that matches the drain voltage of MN1 to MN2
xmpd1  PD1  PD1  VDD  VDD  sg13_lv_pmos w=1u  l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPDI: diode of the pass mirror, unit of MPP
xmpdi  PG   PG   VDD  VDD  sg13_lv_pmos w=2u  l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MPOFF: minimum size, holds the pass device off
xmpoff PG   EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- Pass device -----------------------------------------------------------

* The gate is a diode node tied to VDD, so it follows supply ripple and the
* pass device acts as a current source. The loop pole at PG stays well above
* the output pole set by CD.
* MPP: 80 units of MPDI, so the pair is balanced near the ring current.
* 0.5 um for output resistance at about 0.25 V drop (tt).
xmpp   VRING PG  VDD  VDD  sg13_lv_pmos w=2u  l=0.5u ng=1 m=80 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- Feedback divider ------------------------------------------------------

* The pair never steers the mirror fully off, so with the ring held and only
* this divider as load VRING rises well above its loaded value.
* R1 about 8.3 kOhm, R2 about 16.7 kOhm, VRING = 1.5 VF, 40 uA
xr1    VRING FB  VSS  rppd w=0.5u l=16u m=1 b=0
xr2    FB   VSS  VSS  rppd w=0.5u l=32u m=1 b=0

* ---- Decoupling ------------------------------------------------------------

* CD: 60 pF. The ring draws about 27 fC per stage delay, far below what
* would move VRING by 1 mV, and the output pole sits near 1 MHz.
xcd    VRING VSS cap_cmim w=100e-6 l=100e-6 m=4

* ---- Wire estimates --------------------------------------------------------

cwvf   VF   VSS  2f
cwfb   FB   VSS  2f
cwpg   PG   VSS  5f

.ends ldo
