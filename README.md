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
transistors. The table gives the figures at the typical corner (tt, 1.2 V,
25 C) and the run that made each one. The loop figures come from hand runs
of the loop bench (`signoff sim signoff/orgat.toml loop --corner tt`), and a
whole CI run of the same revision printed the same figures. The blocks and capture figures come from a whole CI
run of an earlier revision with the same ring, regulator and captures. Every
figure comes from schematics with junction areas and estimated wire loads.
Nothing is extracted yet, and no figure comes from the real-number model,
which is not built yet.

| Figure | tt | Run | Limit |
|---|---|---|---|
| Lock | 1: the settling run held LOCK to its end, and the ten-cycle run kept 8 output edges in every cycle and corrected with the right sign | loop bench, both runs (`loop.locked`) | 1 |
| Lock cycles | 9 reference edges | loop bench, settling run | 10 (stretch 7) |
| Largest error after lock | 124.7 ps | loop bench, settling run | 150 ps |
| Static error, REF_CLK to CLK_OUT | 1968 ps, drifting back after a slow start | loop bench, ten-cycle run (`static_error_schematic_ps`) | 120 ps at ss_hot on the extracted ring |
| Period jitter, peak-to-peak | 292.3 ps | loop bench, ten-cycle run | 300 ps at ss_hot |
| Power at 200 MHz | 3.10 mW | loop bench, ten-cycle run | 18 mW |
| t_d, band 0 / 1 / 2 / 3 | 60.1 / 77.5 / 100.3 / 117.7 ps | blocks bench, regulator-and-ring run | 44.4 to 73.5 ps in the chosen band |
| Capture skew, 10 mismatch samples | 17.4 ps worst | capture bench | 40 ps |
| Ten-cycle deck | 2730 devices (72 in bench kit cells) | loop bench | budget 1500 |
| Wall time | settling run 2511 s, ten-cycle pre-run and run 4835 s | loop bench | |

The settling run (behavioural ring, DCO, counters and fbdiv fitted at the
corner, transistor regulator, captures and iobuf, the controller through
d_cosim) starts from the preset code with CKR 2 ns late. It holds LOCK from
the ninth reference edge at tt, the fifth at ss_hot and the eighth at
ff_cold, with the largest error after lock 124.7, 91.5 and 80.4 ps (hand
runs of the loop bench at each corner). The ten-cycle run is made at tt
only, because it takes about 80 min. It starts in tracking with CKR 348 ps
late and corrects with the right sign. Its ring runs about 2.5 % slower
than the ring fit, because VRING sits 9 mV lower in the whole deck, so the
preset code is too long and the output drifts up to 2.3 ns late before the
integrator follows. The lock transient at tt is
[doc/lock_transient.png](doc/lock_transient.png), made by
`benches/plot_lock.py` from the settling run. Every unmet row and every part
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

## CI time

On this 8-core machine a whole `.ci/run` on a clean clone with an empty HOME
took 5068 s (84.5 min) for the revision whose loop figures are in the table,
and ended SIGNOFF OPEN with every failing row on the pending list. The loop
bench at tt sets that time, because its ten-cycle pre-run and run take about
80 min, so CI makes them at tt only. The specification's aim is 30 min. The
deck has to come down to its budget of 1500 devices before the ten-cycle run
can be made at every corner.
