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
says otherwise, every figure was printed by the whole CI run of this
revision (`signoff run signoff/orgat.toml`). The crossings were run by
hand. Each figure, with its run and conditions, is in the datasheet
section named in the last column.

| Figure | Result | Run | Limit | Datasheet |
|---|---|---|---|---|
| VRING | 0.79 to 0.94 V over the corners | blocks bench, regulator-and-ring run | | 6.1 |
| t_d, band 0 | 66.7 to 71.6 ps over the corners | blocks bench, regulator-and-ring run | 44.4 to 73.5 ps in the chosen band | 6.1 |
| Rejection at 2 MHz | -32.0 to -39.1 dB, corners and crossings | blocks bench, regulator-and-ring run | | 6.1 |
| Ring TIE, 10 mV at 2 MHz | 76.4 ps worst (ss, -40 C, 1.14 V, by hand) | blocks bench, regulator-and-ring run | budget 95 ps | 6.1 |
| Stamp sweep at t_d = 44.4 ps | no stamp error at ss_hot and at ss, -40 C, 1.14 V (nominal sample, by hand) | capture bench | | 6.2 |
| Pass margin | 55.9 mV worst (ss_hot) | blocks bench, regulator-and-ring run | budget 50 mV | 6.1 |
| Regulator start from EN | 128 us at ss, -40 C, 1.14 V (schematic, with the start load) | regulator start bench, by hand | SETTLE, 153.6 us | 4.1, 6.1 |
| N reached | 5 of 5 at every corner, with the lap counters on CA and CB; 5 at ss, -40 C, 1.14 V (by hand) | blocks bench, ring-and-DCO runs | 5 | 6.3 |
| Lap clock CAS, worst lap | -0.011 to -0.007 V low, VDD or above high | blocks bench, ring-and-DCO runs | 0.12 V low, 1.02 V high | 6.3 |
| DCO tap error | -2.66 to +2.15 LSB worst (ss_hot), even and odd selects apart by up to 1.5 LSB | blocks bench, ring-and-DCO runs | | 6.3, 6.4 |
| CLK_OUT edge against its ring step, every select | -0.36 to +0.80 LSB (tt), -1.64 to +1.87 LSB (ss_hot), -0.67 to +0.73 LSB (ff_cold) | blocks bench, ring-and-DCO runs | target +-0.5 LSB | 6.3 |
| Shift and kick on transistors, CKR error | lag +3.90 to +18.76 LSB, lead -8.04 to +1.48 LSB, kick -17.24 to +2.91 LSB over N = 4 and 8 and the corners | blocks bench, shift runs | | 6.3 |
| Band 0 margin to 73.5 ps | 4.74 % (tt), 9.31 % (ss_hot), 2.61 % (ff_cold) | blocks bench, regulator-and-ring run | 10 % wanted before the ring is drawn | 6.1 |
| DCO set-up, REQ to an arming that takes HI | 2499 (middle of a racing band), 2970 and 1935 ps at tt, ss_hot and ff_cold | blocks bench, ring-and-DCO runs | | 4.5 |
| Fallback lock from 10 % | no lock held within 60 us at any N and corner | model, blocks bench | 12 us | 6.4 |
| Model runs with a failed assertion | 14 (tt), 79 (ss_hot), 43 (ff_cold), all in fallback | model, blocks bench | 0 | 6.4 |
| Bandwidth | 1.58 to 1.95 MHz over every N and corner | model, blocks bench | 1.5 to 2 MHz | 6.4 |
| Peaking | 1.81 dB worst (ss_hot, N = 5) | model, blocks bench | 2 dB | 6.4 |
| Ripple TIE | 77.2 ps (tt), 65.9 ps (ss_hot), 75.9 ps (ff_cold); fails at ss, -40 C, 1.14 V (by hand); 1060 to 1171 ps with the regulator fault (fault stage) | supply bench, model with the bench's regulator, ring and direct-path runs | 150 ps | 6.8 |
| Logic bench | 498 failed checks in 28 of 74 cases, with the blocks bench's tt parameters in the model | logic bench | 0 | 6.5 |
| Reset test | 0 unknown outputs | logic bench, reset test | 0 | 6.5 |
| Capture skew, 10 mismatch samples | 13.83 ps worst at tt; 21.34 ps (ss_hot) and 9.48 ps (ff_cold) by hand | capture bench | 40 ps | 6.2 |
| Random jitter at 200 MHz, tracking | 18.40 ps (tt), 16.10 ps (ss_hot), 19.87 ps (ff_cold), estimate; fallback 16.2 ps at tt | jitter script in the blocks bench | 30 ps at tt (stretch 22 ps) | 6.9 |
| Lock cycles | 4 (tt), 4 (ss_hot), 7 (ff_cold) at N = 8; at tt by hand 7 at N = 5 on the previous DCO, 4 and 4 at N = 4 and 7 on an earlier deck | loop bench, settling run | 10 (stretch 7) | 6.6 |
| Largest error after lock | 41.2 ps (tt), 79.7 ps (ss_hot), 79.5 ps (ff_cold), same run | loop bench, settling run | 150 ps | 6.6 |
| Ten-cycle run at tt | 8 edges in every cycle, first correction of the right sign, 297 ps falling to -72 ps | loop bench, ten-cycle run | | 6.6 |
| Ten-cycle run at ss_hot (by hand) | 8 edges in every cycle, first correction of the right sign, 296 ps, then 1291 ps, ending at -347 ps | loop bench, ten-cycle run | | 6.6 |
| Model against transistors, phase step | 29.8 % at tt, largest cycle-by-cycle difference over the first error, with the capture lead (37.6 ps) measured in the run | loop bench, ten-cycle run and model | 20 % | 6.6 |
| Static error, REF_CLK to CLK_OUT | -29.9 ps at tt, mean of cycles 5 to 10 (`static_error_schematic_ps` prints 29.9) | loop bench, ten-cycle run | 120 ps at ss_hot on the extracted ring | 6.6 |
| Period jitter, peak-to-peak | 163.4 ps at tt (noiseless run); 1277.1 ps at ss_hot by hand | loop bench, ten-cycle run | 300 ps at ss_hot | 6.6 |
| Power at 200 MHz | 3.33 mW at tt (2.75 mW transistors, 0.58 mW controller estimate) | loop bench, ten-cycle run | 18 mW | 6.6 |
| Ten-cycle deck | 2512 transistors (2740 before the 7-bit counters and the capture flops without an inverter) | loop bench | budget 2000 | 6.6 |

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

On this 8-core machine a whole `.ci/run` of de7d9b4, on a clean clone with
an empty HOME, took 2875 s (48 min) and ended SIGNOFF OPEN with every
failing row on the pending list and both faults caught. The sign-off's
rows took 2603 s and the faults 253 s after them. The loop bench at tt
ends last, with its 32-cycle settling run (1611 s) beside the ten-cycle
pre-run and run (2145 s); the settling runs at ss_hot and ff_cold took
1489 and 1695 s. The blocks bench's ring-and-DCO runs, which now carry the
lap counters, take 27 to 32 min a corner and its jitter runs about 6 min.
The supply bench takes 7 to 10 min a corner and the logic bench about
12 min. The regulator fault reruns the supply bench at every corner. The
specification's aim is 30 min, and the ten-cycle run is still made at tt
alone, so CI time stays listed in `signoff/pending`. The commits after
that run change only the documents and the pending list.
