# Orgat

Orgat is a per-tile clock generator IP for IHP SG13G2 with sg13_lv devices at
1.2 V. It multiplies a 25 MHz reference by an integer N from 4 to 8 and gives
each tile of an accelerator its own 100 to 200 MHz clock. It is an all-digital
PLL whose TDC and DCO share one 16-stage ring delay line, so phase is measured
and produced in one unit, the ring's stage delay t_d. Everything clocked at
ring or output rate is transistors, and the controller is synthesisable
SystemVerilog. Its ports, registers, operation and results are in
[the datasheet](doc/datasheet.rst).

```
            +--------- ldo <-- VDD, EN
            v VRING
          ring --- P[15:0], CA, CB --+----------> lapcount --- A[7:0], B[7:0] --+
                                     |                                          v
REF_CLK --> iobuf --- CKI -----------+----------> capture (ref) ----------> orgat_ctrl <--> registers, LOCK
              ^                      |                                          | HI, HF, N, M, REQ
              |                      |                                          v
              |                      +----------> dco --- CKO --> iobuf --> CLK_OUT
              |                                                       |
              +-- capture (fb) <-- CKR <-- fbdiv <-- CKF <-- replica of the input buffer
```

## Results

The figures below come from schematics with junction areas and estimated
wire loads, or from the real-number model where the run says so. Nothing
is extracted yet, and random jitter is an estimate from .noise and
simulated ring sensitivities. Unless a cell
says otherwise, every figure was printed by the whole CI run of 01b3ae2
(`signoff run signoff/orgat.toml`); the commits after it change only the
documents, the lock transient plot and the pending list. The crossings
were run by hand. Each figure, with its run and conditions, is in the datasheet
section named in the last column.

| Figure | Result | Run | Limit | Datasheet |
|---|---|---|---|---|
| VRING | 0.81 to 0.93 V over the corners | blocks bench, regulator-and-ring run | | 6.1 |
| t_d, band 0 | 66.7 to 67.6 ps over the corners | blocks bench, regulator-and-ring run | 44.4 to 73.5 ps in the chosen band | 6.1 |
| Band 0 margin to 73.5 ps | 8.49 % (tt), 8.00 % (ss_hot), 9.25 % (ff_cold) | blocks bench, regulator-and-ring run | 10 % wanted before the ring is drawn | 6.1 |
| Band 0 count over mismatch, 10 samples a corner | C 573.9 to 615.2 (tt), 572.5 to 607.3 (ss_hot), 577.0 to 624.3 (ff_cold) | band bench | 544 to 900 | 6.1 |
| Rejection at 2 MHz | -35.9 to -38.3 dB at the corners, -30.6 dB at ss, -40 C, 1.14 V (by hand) | blocks bench, regulator-and-ring run | | 6.1 |
| Ring TIE, 10 mV at 2 MHz | 40.9 ps worst at the corners, 85.4 ps at ss, -40 C, 1.14 V (by hand) | blocks bench, regulator-and-ring run | budget 95 ps | 6.1 |
| Pass margin | 61.1 mV worst (ss_hot), 68.6 mV at ss, -40 C, 1.14 V (by hand) | blocks bench, regulator-and-ring run | budget 50 mV | 6.1 |
| Regulator start from EN | 124.7 us at ss, -40 C, 1.14 V (schematic, with the start load) | regulator start bench, by hand | SETTLE, 153.6 us | 4.1 |
| N reached | 5 of 5 at every corner, with the lap counters on CA and CB | blocks bench, ring-and-DCO runs | 5 | 6.3 |
| Lap clock CAS, worst lap | -0.012 to -0.006 V low, VDD or above high | blocks bench, ring-and-DCO runs | 0.12 V low, 1.02 V high | 6.3 |
| DCO half periods against the code | -2.52 to +2.36 LSB worst (ss_hot) | blocks bench, ring-and-DCO runs | | 6.3, 6.4 |
| CLK_OUT edge against its ring step, every select | -0.31 to +0.92 LSB (tt), -1.53 to +1.41 LSB (ss_hot), -0.59 to +0.61 LSB (ff_cold) | blocks bench, ring-and-DCO runs | target +-0.5 LSB | 6.3 |
| Shift and kick on transistors, CKR error | lag -0.07 to +0.26 LSB at tt and ff_cold, +7.61 LSB at ss_hot, N = 4; lead -0.49 to +2.64 LSB; kick -1.44 to +2.99 LSB | blocks bench, shift runs | | 6.3 |
| DCO set-up, REQ to an arming that takes HI | 1909, 2417 and 1058 ps at tt, ss_hot and ff_cold (middle of a racing band) | blocks bench, ring-and-DCO runs | | 4.5, 6.3 |
| Fallback lock from 10 % | 16.5 us at ff_cold, N = 8; no lock held within 60 us at any other N and corner | model, blocks bench | 12 us | 6.4 |
| Model runs with a failed assertion | 29 (tt), 81 (ss_hot), 9 (ff_cold), all in fallback | model, blocks bench | 0 | 6.4 |
| Bandwidth | 1.59 to 1.84 MHz (tt), 1.45 to 2.34 MHz (ss_hot, fails), 1.60 to 1.81 MHz (ff_cold); 1.47 to 2.04 MHz with t_d moved by +-2 % (by hand) | model, blocks bench | 1.5 to 2 MHz | 6.4 |
| Peaking | 1.50 dB worst (ss_hot) | model, blocks bench | 2 dB | 6.4 |
| Ripple TIE | 70.3 ps (tt), 273.7 ps (ss_hot, fails), 66.8 ps (ff_cold); 1015 to 1258 ps with the regulator fault (fault stage) | supply bench, model with the bench's regulator, ring and direct-path runs | 150 ps | 6.8 |
| Logic bench | 520 failed checks in 28 of 92 cases, with the blocks bench's earlier tt parameters in the model | logic bench | 0 | 6.5 |
| One-shot from PRESET with 2 ns late or early, N = 4 to 8 | 9 of 10 lock by edge 10; the 2 ns lag at N = 5 after edge 11 | logic bench | 10 cycles | 6.5 |
| One-shot from PRESET with SETTLE 0, 28 to 31 LSB late after a half cycle, N = 4 and 8 | 8 of 8 lock after edge 9, shift from C 571 | logic bench | 10 cycles | 6.5 |
| Reset test | 0 unknown outputs | logic bench, reset test | 0 | 6.5 |
| Capture skew, 10 mismatch samples | 13.83 ps worst at tt | capture bench | 40 ps | 6.2 |
| Random jitter at 200 MHz, tracking | 16.60 ps (tt), 15.07 ps (ss_hot), 17.74 ps (ff_cold), estimate; fallback 15.87 ps at tt | jitter script in the blocks bench | 30 ps at tt (stretch 22 ps) | 6.9 |
| Lock cycles from PRESET with SETTLE 0 and CKR 2 ns late | 6 at every corner at N = 8 and at N = 4 (settling runs); on the whole top on transistors the N = 8 start fails at ss_hot (neither shift lands, no lock by the eleventh edge), and at tt its first shift lands a lengthened half period late, so lock comes only after the second shift (hand run) | loop and loop4 benches, settling runs; hand run of the whole top | 10 (stretch 7) | 6.6 |
| One-shot shift, error where it is whole | N = 8: 3.3 ps (tt), 49.8 ps (ss_hot), 53.1 ps (ff_cold); N = 4: 16.2, 61.1 and 53.1 ps | loop and loop4 benches, settling runs | 600 ps (4W) | 6.6 |
| Largest error after lock | N = 8: 53.8 ps (tt), 108.2 ps (ss_hot), 64.7 ps (ff_cold); N = 4: 42.6, 101.9 and 73.8 ps | loop and loop4 benches, settling runs | 150 ps | 6.6 |
| Ten-cycle run at tt | 8 edges in every cycle, first correction of the right sign, 297 ps, then 781 ps from a code step across an integer, ending at -292 ps | loop bench, ten-cycle run | | 6.6 |
| Model against transistors, phase step | 181.2 % at tt, largest cycle-by-cycle difference over the first error | loop bench, ten-cycle run and model | 20 % | 6.6 |
| Static error, REF_CLK to CLK_OUT | -227.3 ps at tt, mean of cycles 5 to 10 (`static_error_schematic_ps` prints 227.3) | loop bench, ten-cycle run | 120 ps at ss_hot on the extracted ring | 6.6 |
| Period jitter, peak-to-peak | 766.7 ps at tt (noiseless run) | loop bench, ten-cycle run | 300 ps at ss_hot | 6.6 |
| Power at 200 MHz | 3.89 mW at tt (2.96 mW transistors, 0.93 mW controller estimate) | loop bench, ten-cycle run | 18 mW | 6.6 |
| Ten-cycle deck | 2512 transistors | loop bench | budget 2000 | 6.6 |

The lock transient at tt is [doc/lock_transient.png](doc/lock_transient.png),
made by `benches/plot_lock.py` from the settling run. Every unmet row and
every part not built yet is listed in `signoff/pending`.

## Set-up and run

Two commands, from a clone on a machine with the tools below and `PDK_ROOT`
naming the folder that holds `ihp-sg13g2`:

```
python3 -m pip install -r requirements.txt && make   # set up, then the closed loop at tt
make test                                            # unit tests, then signoff run on each configuration
```

`make` builds the leaf cells and the controller, runs the loop bench at the
typical corner and writes the lock transient to `doc/lock_transient.png`.
`make test` runs the pytest unit tests and the controller's unit bench, then
`signoff run` on every configuration in `signoff/`. CI (`.ci/run`) installs the
Python packages and `make`, then calls `make test` and prints
`signoff/pending`.

## Tools

The project needs `signoff`, the machine's sign-off command, and it writes no
check of its own for what that command judges. The last line of a `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Other tools: ngspice 45 with the XSPICE d_cosim shim for Icarus, Icarus
Verilog 13, xschem, Yosys (with read_slang), Python 3 with numpy, pytest and
matplotlib, and the IHP SG13G2 kit.

## CI time

On this 8-core machine a whole `.ci/run` of 01b3ae2, on a clean clone with
an empty HOME, took 4702 s (78 min). The sign-off's rows took 4355 s and
the faults 322 s after them. The loop bench at tt ends last, with its
32-cycle settling run (2633 s) beside the ten-cycle pre-run and run
(3078 s); the settling runs at N = 8 at ss_hot and ff_cold took 2366 and
2760 s, and the loop4 bench's settling runs at N = 4 1553 to 2093 s. The
blocks bench takes 60 to 65 min a corner, most of it the ring-and-DCO
runs. The supply bench takes 4 to 8 min a corner and the logic bench
about 11 min. The regulator fault reruns the supply bench at every
corner. The specification's aim is 30 min, and the ten-cycle run is
still made at tt alone, so CI time stays listed in `signoff/pending`.
Whole runs vary: two runs of 58c6c52 took 67 and 87 min with the same
figures, one of 07bb8dc 98 min, over the 95 min kept for a whole run, and
one of de79daa, which differs from 01b3ae2 only in how two parts of the
code are written, 70 min.
