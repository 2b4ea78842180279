# Orgat

Orgat is a per-tile clock generator IP for IHP SG13G2 with sg13_lv devices at
1.2 V. It multiplies a 25 MHz reference by an integer N from 4 to 8 and gives
each tile of an accelerator its own 100 to 200 MHz clock. It is an all-digital
PLL whose TDC and DCO share one 16-stage ring delay line, so phase is measured
and produced in one unit, the ring's stage delay t_d. Everything clocked at
ring or output rate is transistors, and the controller is synthesisable
SystemVerilog. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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

The first complete loop is built with every analog block as first-cut
transistors, but it does not lock yet. The table gives the figures at the
typical corner (tt, 1.2 V, 25 C) with the run that made each one. Every figure
comes from schematics with junction areas and estimated wire loads; nothing is
extracted yet, and no figure comes from the real-number model, which is not
built yet.

| Figure | tt | Run | Limit |
|---|---|---|---|
| Lock | not reached | loop bench, settling run: LOCK never rose | loop.locked = 1 |
| Lock cycles | no value | loop bench, settling run | 10 (stretch 7) |
| Largest error after lock | no value | loop bench, settling run | 150 ps |
| Static error, REF_CLK to CLK_OUT | 1168 ps, drifting late | loop bench, ten-cycle run (`static_error_schematic_ps`) | 120 ps at ss_hot on the extracted ring |
| Period jitter, peak-to-peak | 433 ps | loop bench, ten-cycle run | 300 ps at ss_hot |
| Power at 200 MHz | 2.79 mW | loop bench, ten-cycle run | 18 mW |
| Output edges per reference cycle | 8 in each of 10 cycles | loop bench, ten-cycle run | N = 8 |
| First correction | right sign | loop bench, ten-cycle run | |
| t_d, band 0 / 1 / 2 / 3 | 60.4 / 77.8 / 100.6 / 118.0 ps | blocks bench, regulator-and-ring run | 44.4 to 73.5 ps in the chosen band |
| Capture skew, 10 mismatch samples | 17.4 ps worst | capture bench | 40 ps |
| Ten-cycle deck | 2650 devices | loop bench | budget 1500 |

The ten-cycle run starts in lock with CKR about 300 ps late and drifts late,
because the transistor DCO's half periods average about 0.8 LSB longer than
its code (38.1 to 44.4 LSB around H = 41.9). The settling run, with the
behavioural ring, DCO, counters and fbdiv, brings the error at the ports from
2 ns to about +150 ps but LOCK does not rise. Every unmet row and every part
not built yet is listed in `signoff/pending`.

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

CI_TIME_PLACEHOLDER
