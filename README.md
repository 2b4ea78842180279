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
is extracted yet, and the random-jitter script is not built. The regulator
and ring were run at every corner through `signoff sim` and at the
crossings by hand, and the loop bench's settling run by hand at ss_hot and
ff_cold. The tt loop figures and the capture skew are those of the previous
revision and are marked previous. Each figure, with its run and
conditions, is in the datasheet section named in the last column.

| Figure | Result | Run | Limit | Datasheet |
|---|---|---|---|---|
| VRING | 0.79 to 0.94 V over the corners | blocks bench, regulator-and-ring run | | 6.1 |
| t_d, band 0 | 66.7 to 71.6 ps over the corners | blocks bench, regulator-and-ring run | 44.4 to 73.5 ps in the chosen band | 6.1 |
| Rejection at 2 MHz | -32.0 to -39.1 dB, corners and crossings | blocks bench, regulator-and-ring run | | 6.1 |
| Ring TIE, 10 mV at 2 MHz | 76.4 ps worst (ss, -40 C, 1.14 V) | blocks bench, regulator-and-ring run | budget 95 ps | 6.1 |
| Pass margin | 55.9 mV worst (ss_hot) | blocks bench, regulator-and-ring run | budget 50 mV | 6.1 |
| Regulator start from EN | about 305 us at ss, -40 C | hand run | SETTLE, 96 us | 6.1 |
| Capture skew, 10 mismatch samples | 17.4 ps worst at tt | capture bench, previous | 40 ps | 6.2 |
| Fallback lock from 10 % | 8.25 to 8.77 us over N | model, typed tt test parameters | 12 us | 6.4 |
| Bandwidth, peaking | 1.777 to 1.794 MHz, 1.00 to 1.24 dB | model, typed tt test parameters | 1.5 to 2 MHz, 2 dB | 6.4 |
| Ripple TIE | 194.1 ps at 24 dB of rejection | model, typed tt test parameters | 150 ps | 6.4 |
| Logic bench | 115 failed checks in 14 of 68 cases | logic bench | 0 | 6.5 |
| Reset test | 0 unknown outputs | logic bench, reset test | 0 | 6.5 |
| Lock cycles | 4 (ss_hot, ff_cold), 9 (tt, previous) | loop bench, settling run | 10 (stretch 7) | 6.6 |
| Largest error after lock | 96.7 ps (ss_hot), 70.6 ps (ff_cold), 124.7 ps (tt, previous) | loop bench, settling run | 150 ps | 6.6 |
| Ten-cycle run at tt | right count and sign (previous) | loop bench, ten-cycle run | | 6.6 |
| Period jitter, peak-to-peak | 292.3 ps at tt (previous) | loop bench, ten-cycle run | 300 ps at ss_hot | 6.6 |
| Power at 200 MHz | 3.10 mW at tt, controller left out (previous) | loop bench, ten-cycle run | 18 mW | 6.6 |
| Ten-cycle deck | 2736 transistors | loop bench | budget 2000 | 6.6 |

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

On this 8-core machine a whole `.ci/run` of the previous revision, on a
clean clone with an empty HOME, took 5068 s (84.5 min) and ended SIGNOFF
OPEN with every failing row on the pending list. The loop bench's
ten-cycle run at tt still sets that time, because its pre-run and run take
about 6 and 80 min, so CI makes them at tt only. The specification's aim
is 30 min. The ten-cycle deck has to come down to its budget before the
run can be made at every corner.
