* ============================================================================
* ldo.sp                 PMOS-pass regulator for the ring supply
* ============================================================================

.subckt ldo EN VDD VRING VSS

* ---- Bias core -------------------------------------------------------------

* Beta multiplier, about 36 uA at tt. The offset of MNA against MNB sets
* the spread of the core current, and so of VR's PTAT share: four units of
* each keep the current density and halve the offset.
* MPD, MPC: wide and 2 um long, so the diode needs little headroom at 1.14 V
xmpd   PB   PB   VDD  VDD  sg13_lv_pmos w=16u l=2u   ng=1 m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpc   NB   PB   VDD  VDD  sg13_lv_pmos w=16u l=2u   ng=1 m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* MNA, MNB: 1:8 in weak inversion, ~0.38 V on NB, four units each for matching
xmna   NB   NB   VSS  VSS  sg13_lv_nmos w=4u  l=2u   ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnb   NBC  NB   RS   VSS  sg13_lv_nmos w=4u  l=2u   ng=1 m=32 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* RS: about 3.3 kOhm, sets the PTAT current. The rsil part (7 %, at
* +3100 ppm/K against rppd's +170) lowers the current hot, so VRING is
* about 30 mV higher cold than hot and band 0 keeps its margin at the fast
* cold corner as well as at the slow hot one.
xrs    RS   RS2  VSS  rppd w=2u l=23u m=1 b=0
xrs2   RS2  VSS  VSS  rsil w=2u l=65u m=1 b=0

* MNC holds the drain of MNB about 0.35 V, whatever VDD does. Without it
* the drain of MNB follows PB and the core current moves by about 70 %
* per volt of VDD at 125 C.
* MNC: wide for a low gate-source voltage, so MNB keeps its headroom; four
* units for the core's four
xmnc   PB   VCAS NBC  VSS  sg13_lv_nmos w=10u l=0.5u ng=1 m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* MPK: a quarter of the core into two diodes, ~0.65 V on VCAS
xmpk   VCAS PB   VDD  VDD  sg13_lv_pmos w=16u l=2u   ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* MNK1: wide, keeps VCAS low enough for MNC to stay saturated at ss hot
xmnk1  VCAS VCAS VK   VSS  sg13_lv_nmos w=16u l=1u   ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* MNK2: as MNA, so VK sits one NB above ground
xmnk2  VK   VK   VSS  VSS  sg13_lv_nmos w=4u  l=2u   ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Enable and start-up ---------------------------------------------------

* MPEN: minimum size, only holds the mirror off
xmpen  PB   EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPSU takes its source from EN, so the start-up path is dead while the
* regulator is off. MNSU must hold SU near 0 V once NB is up, because a
* few hundred mV on SU lets MNST leak from PB at ff and VRING then
* follows VDD by 0.1 V/V.
* MPSU: 8 um long, weak
xmpsu  SU   NB   EN   VDD  sg13_lv_pmos w=0.3u l=8u   ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MNSU: strong against MPSU
xmnsu  SU   NB   VSS  VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNST: weak kick, long channel to limit the start-up current
xmnst  PB   SU   VSS  VSS  sg13_lv_nmos w=0.3u l=1u   ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- Reference -------------------------------------------------------------

* The core current drops across RR and a weak-inversion diode. The
* diode's slope and the core's rsil part win over the PTAT share, so at tt
* VR is about 15 mV higher at -40 C than at 125 C, and VRING about 30 mV.
* The diode also tracks the process, so VRING is highest at ss, where the
* ring is slowest.
* MPE, RR and MNV are four units each at the current density of one, so
* VR (~0.37 V at tt) is that of one unit with half its offset.
* MPE: core copy, 36 uA
xmpe   VR   PB   VDD  VDD  sg13_lv_pmos w=16u l=2u   ng=1 m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* RR: about 2.5 kOhm, sets the PTAT share of VR
xrr    VR   VX   VSS  rppd w=2u l=20u m=1 b=0
* MNV: W/L 20 a unit for weak inversion and a negative temperature slope
xmnv   VX   VX   VSS  VSS  sg13_lv_nmos w=10u l=0.5u ng=1 m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Reference filter ------------------------------------------------------

* RF: about 2 MOhm of rhigh, CF: 4 pF, corner near 20 kHz
xrf    VR   VF   VSS  rhigh w=0.5u l=610u m=1 b=0
xcf    VF   VSS  cap_cmim w=51.5e-6 l=51.5e-6 m=1

* ---- Error amplifier -------------------------------------------------------

* The output PG is a high-impedance node between the PMOS mirror on VDD
* and the NMOS pair, so the gate follows VDD and the loop gain is 35 to
* 45 dB. The pair's inputs sit at 0.34 to 0.41 V, so it runs in weak
* inversion from a small tail.
* MNT: 0.15 of the core, ~1.4 uA tail at tt
xmnt   TAIL NB   VSS  VSS  sg13_lv_nmos w=0.6u l=2u  ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* MN1, MN2: wide for a low gate-source voltage, 40 um2 each for matching
xmn1   PD1  FBA  TAIL VSS  sg13_lv_nmos w=20u l=2u   ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmn2   PG   VF   TAIL VSS  sg13_lv_nmos w=20u l=2u   ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* MPL1, MPL2: mirror load on VDD, 2 um long for output resistance at PG and
* 16 um2 each for matching
xmpl1  PD1  PD1  VDD  VDD  sg13_lv_pmos w=8u  l=2u   ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpl2  PG   PD1  VDD  VDD  sg13_lv_pmos w=8u  l=2u   ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* MPOFF: minimum size, holds the pass device off
xmpoff PG   EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Zero-volt source in the feedback path, where the regulator bench
* injects its loop-gain signal
vloop  FBA  FB   0

* ---- Compensation ----------------------------------------------------------

* CC ties PG to VDD. It sets the dominant pole (UGF 40 to 90 kHz,
* below the output pole of the decoupling), and it keeps the gate on
* VDD at 2 MHz, where the pass device's gate-drain capacitance would
* otherwise pull it toward VRING.
* MCC: PMOS gate on PG, about 170 pF, with its well on VDD so that PG
* sees no well capacitance to ground, 260 x 100 um2
xmcc   VDD  PG   VDD  VDD  sg13_lv_pmos w=10u l=10u  ng=1 m=260 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Pass device -----------------------------------------------------------

* MPP: 2 mm at 0.25 um, 0.42 to 0.55 mA. The kit's vdss levels off
* near 90 mV cold and 150 mV hot, so the 50 mV margin at 1.14 V is set
* by VRING, not by the width.
xmpp   VRING PG  VDD  VDD  sg13_lv_pmos w=10u l=0.25u ng=1 m=200 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Feedback divider ------------------------------------------------------

* R1 about 21 kOhm, R2 about 16 kOhm, VRING = 2.36 VF, ~24 uA; 1 um wide
* for matching
xr1    VRING FB  VSS  rppd w=1u l=81.8u m=1 b=0
xr2    FB   VSS  VSS  rppd w=1u l=60u m=1 b=0

* ---- Decoupling ------------------------------------------------------------

* The 2 MHz rejection rests on this capacitance against the pass
* device's output resistance (about 3 kOhm at ss cold), so it is large.
* MCD: about 1.4 nF of NMOS gate in inversion, 1200 x 100 um2
xcd    VSS  VRING VSS VSS sg13_lv_nmos w=10u l=10u  ng=1 m=1200 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- Wire estimates --------------------------------------------------------

cwvf   VF   VSS  2f
cwrs   RS2  VSS  2f
cwfb   FB   VSS  2f
cwpg   PG   VSS  5f

.ends ldo

* ---- Start load ------------------------------------------------------------

* Draws about the ring's current from VRING while START is low, so the
* regulator starts and settles at its loaded operating point and START
* swaps only the mismatch.
.subckt ldo_preload START VRING VSS

* The inverter runs on VRING, so MNL's gate sits exactly at VRING while
* START is low, as the ring's own gates do. START at VDD keeps MPI off.
* MPI, MNI: minimum size, only drive MNL's gate
xmpi   GN   START VRING VRING sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni   GN   START VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* The ring draws the on-current of its own devices at VRING, and VRING is
* set for one stage delay in every corner, so a pair of minimum-length
* devices fully on at VRING follows the ring through process and
* temperature. The NMOS share runs low at ff and the PMOS share high, and
* 1.23 times more PMOS width than NMOS cancels the two.
* MNL: 2.05 um, about 0.28 mA at tt
xmnl   VRING GN   VSS  VSS  sg13_lv_nmos w=2.05u l=0.13u ng=1 m=1 ad=0.697p as=0.697p pd=4.78u ps=4.78u
* MPL: 2.5 um, about 0.17 mA at tt, and its own switch (gate on START)
xmpl   VSS  START VRING VRING sg13_lv_pmos w=2.5u  l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

.ends ldo_preload
