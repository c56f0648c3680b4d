# Alfet: third-order elliptic gm-C channel filter on IHP SG13G2

Alfet is a fully differential third-order elliptic low-pass gm-C filter for the baseband of a
duty-cycled low-power receiver. Its cutoff is 10 MHz at code 31 and steps down in 31 binary
codes to one thirty-first of that. It runs on one 3.0 to 3.6 V supply from -30 to 90 C and is
built of sg13_hv MOS, rppd resistors and cap_cmim capacitors only. Every transconductor is an
active-error feedforward OTA (Szczepanski, Pankiewicz and Koziel, "Programmable feedforward
linearized CMOS OTA for fully differential continuous-time filter design", section 3): two
identical pairs see the input, the second is loaded by a reference resistor, and error pairs
subtract the residue from the first. A replica master loop holds the gm of every pair at 1/R,
with R built from the same rppd unit as the reference resistors.

```
            +-------------------------------- filter -----------------------------------+
 inp,inn -->| in_a, in_b --> node1 --g1L--> nodeL --gL3--> node3 --> outp, outn           |
 (2 x 500R) |               node1 <--gL1--  nodeL <--g3L-- node3                          |
            |  t1 terminates node1, t3 terminates node3                                  |
            |  C1 on node1, CL on nodeL, C3 on node3, C2 from node1 to node3 (cap_cmim)   |
            |  bias: constant-gm reference, cascode levels, vcm buffer, start-up          |
            |  core: master replica (R1, R2, R3) and the input stage of in_a              |
            |  gm_amp: replica error --> ntail, the tail gate line of every pair          |
            |  code_drv: code[4:0], pd --> switch levels and internal power-down          |
            +-----------------------------------------------------------------------------+
 each OTA unit = ffgm_in (G1, G2 with Rref, G3a, G3b, Cc) --> ota_out (5-bit mirrors, CMFB)
```

## Results

RESULTS_TABLE

## Use

    make sim     # every bench once at the typical corner, through signoff sim
    make test    # pytest of the measurement scripts, then signoff run on each configuration

`make unit` runs the one-OTA design bench at every corner. The datasheet is
`doc/datasheet.rst`, the review table `doc/design_review.rst` and the design notes
`doc/design_notes.rst`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off
command `signoff`, which judges every row of `signoff/filter.toml` and its locked limits
`signoff/filter.limits.toml`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI
prints. Python 3 with numpy, scipy, matplotlib and pytest runs the measurement scripts;
`.ci/run` installs them in a venv under `build/`.
