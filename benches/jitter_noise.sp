* Orgat ring stage noise bench
* ============================================================================
* jitter_noise.sp        Stage noise currents at one bias point a stage
* ============================================================================

* Included after a header that gives the kit models, the cells, the ldo
* and ring subcircuits, .param vdd, .temp, the band bits (band0, band1),
* VRING (vr), and for every stage k its input (vik) and output (vok) at its
* own bias point; stage 0 also takes N4 (vx). Every output is held by a
* source through a 0 V ammeter, and F elements sum the ammeters' currents
* into one noiseless sense node, so each device's own contribution to
* v(SENSE) is its noise current into its stage's node.

* ---- Supplies and bias -----------------------------------------------------

vr     VR    0  {vr}
vss    VSS   0  0
vstart START 0  {vdd}
vb0    BAND0 0  {band0 * vdd}
vb1    BAND1 0  {band1 * vdd}
vx     X4    0  {vx}

* The AC input the noise analysis asks for; its gain is never used
vin1   I1    0  dc {vi1} ac 1
vin0   I0    0  {vi0}
vin2   I2    0  {vi2}
vin3   I3    0  {vi3}
vin4   I4    0  {vi4}
vin5   I5    0  {vi5}
vin6   I6    0  {vi6}
vin7   I7    0  {vi7}
vin8   I8    0  {vi8}
vin9   I9    0  {vi9}
vin10  I10   0  {vi10}
vin11  I11   0  {vi11}
vin12  I12   0  {vi12}
vin13  I13   0  {vi13}
vin14  I14   0  {vi14}
vin15  I15   0  {vi15}

* ---- Stages ----------------------------------------------------------------

xs0    I0  START X4  N0   VR VSS  ring_nand3_start
xs1    I1         N1   VR VSS  ring_inv_odd
xs2    I2         N2   VR VSS  ring_inv_even
xs3    I3         N3   VR VSS  ring_inv_odd
xs4    I4         N4   VR VSS  ring_inv_cross
xs5    I5         N5   VR VSS  ring_inv_odd
xs6    I6         N6   VR VSS  ring_inv_even
xs7    I7         N7   VR VSS  ring_inv_odd
xs8    I8         N8   VR VSS  ring_inv_even
xs9    I9  START  N9   VR VSS  ring_nand2_start
xs10   I10        N10  VR VSS  ring_inv_even
xs11   I11        N11  VR VSS  ring_inv_odd
xs12   I12        N12  VR VSS  ring_inv_even
xs13   I13        N13  VR VSS  ring_inv_odd
xs14   I14        N14  VR VSS  ring_inv_even
xs15   I15        N15  VR VSS  ring_inv_odd

xb0    BAND0 BAND1 N0   VSS  ring_band
xb1    BAND0 BAND1 N1   VSS  ring_band
xb2    BAND0 BAND1 N2   VSS  ring_band
xb3    BAND0 BAND1 N3   VSS  ring_band
xb4    BAND0 BAND1 N4   VSS  ring_band
xb5    BAND0 BAND1 N5   VSS  ring_band
xb6    BAND0 BAND1 N6   VSS  ring_band
xb7    BAND0 BAND1 N7   VSS  ring_band
xb8    BAND0 BAND1 N8   VSS  ring_band
xb9    BAND0 BAND1 N9   VSS  ring_band
xb10   BAND0 BAND1 N10  VSS  ring_band
xb11   BAND0 BAND1 N11  VSS  ring_band
xb12   BAND0 BAND1 N12  VSS  ring_band
xb13   BAND0 BAND1 N13  VSS  ring_band
xb14   BAND0 BAND1 N14  VSS  ring_band
xb15   BAND0 BAND1 N15  VSS  ring_band

* ---- Held outputs and sense ------------------------------------------------

vam0   N0   H0   0
vam1   N1   H1   0
vam2   N2   H2   0
vam3   N3   H3   0
vam4   N4   H4   0
vam5   N5   H5   0
vam6   N6   H6   0
vam7   N7   H7   0
vam8   N8   H8   0
vam9   N9   H9   0
vam10  N10  H10  0
vam11  N11  H11  0
vam12  N12  H12  0
vam13  N13  H13  0
vam14  N14  H14  0
vam15  N15  H15  0

vo0    H0   0  {vo0}
vo1    H1   0  {vo1}
vo2    H2   0  {vo2}
vo3    H3   0  {vo3}
vo4    H4   0  {vo4}
vo5    H5   0  {vo5}
vo6    H6   0  {vo6}
vo7    H7   0  {vo7}
vo8    H8   0  {vo8}
vo9    H9   0  {vo9}
vo10   H10  0  {vo10}
vo11   H11  0  {vo11}
vo12   H12  0  {vo12}
vo13   H13  0  {vo13}
vo14   H14  0  {vo14}
vo15   H15  0  {vo15}

fs0    0 SENSE vam0  1
fs1    0 SENSE vam1  1
fs2    0 SENSE vam2  1
fs3    0 SENSE vam3  1
fs4    0 SENSE vam4  1
fs5    0 SENSE vam5  1
fs6    0 SENSE vam6  1
fs7    0 SENSE vam7  1
fs8    0 SENSE vam8  1
fs9    0 SENSE vam9  1
fs10   0 SENSE vam10 1
fs11   0 SENSE vam11 1
fs12   0 SENSE vam12 1
fs13   0 SENSE vam13 1
fs14   0 SENSE vam14 1
fs15   0 SENSE vam15 1

* 1 S from a VCCS, so v(SENSE) reads the current and adds no noise
gs     SENSE 0  SENSE 0  1

.control
set num_threads=1
set filetype=ascii
noise v(SENSE) vin1 dec 1 1e5 1e7 1
setplot noise1
write noise.raw
echo "noise_points = 3"
.endc
