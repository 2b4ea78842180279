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

RESULTS_PLACEHOLDER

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
