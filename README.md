# Zero-delay deskew DLL, IHP SG13G2

This is a register-controlled, all-digital deskew DLL for the forwarded-clock
receiver of a die-to-die link. It takes the forwarded clock CKIN at 300 to
600 MHz and cancels the insertion delay of the receive clock tree by closing
its loop through a replica of that tree, so the clock at the receive flops
lines up with CKIN at the IP's pin. It is built with sg13_lv devices on a
1.2 V supply (1.14 to 1.26 V) for -40 to 125 C.

```
            +--------+ cki  +-------------+ ckd  +---------+      +--------+ ckout  +---------+ leaf
 CKIN pin --| inbuf  |----->| coarse line |----->| fine    |----->| outbuf |---+--->| rx tree |---> receive flops
     |      +--------+      | 64 stages   |      | 16 loads|      +--------+   |    | (VDDT)  |
     |                      +-------------+      +---------+                   |    +---------+
     |                          ^ one-hot select     ^ fine code, hand-off tag |    +---------+
     |      +--------+  ref  +----------------+                                +--->| replica |--+
     +----->| refbuf |------>| window PD      |<--- fb ---[ fbbuf ]<---------------| tree    |  |
            +--------+       +----------------+                                     +---------+  |
                |                | retime flops          +-------------------------+             |
                |                v                        | cyclic TDC: gated ring  |<-- start: fb
                +--div4--> control logic (SystemVerilog)<-| of 8 line stages,       |<-- stop: ref
                 (TSPC)    at CKIN/4                      | counter, snapshots      |
                                                          +-------------------------+
```

A cyclic TDC measures the interval from the feedback edge to the next input
edges with the line at its minimum and seeds the coarse code, so start-up
needs no linear search. The logic then searches the fine code, tracks with a
bang-bang phase detector whose dead window is two fine steps, and hands fine
overflow into the coarse line with a tag that travels with the edge, so no
edge already in the line sees a mixed code.

## Results

RESULTS_TABLE

Every figure names the run that made it and whether it comes from the model,
the schematic or an extracted layout. Rows that are not met yet are listed in
`signoff/pending` with their reason, and CI prints that list.

## Getting started

The project needs the tools of this machine: ngspice with the XSPICE d_cosim
model and Icarus Verilog (`ivlng`), xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN`
means that every failure is on the pending list.

Run the closed loop at the typical corner (builds everything first, about
40 minutes of CPU, prints the loop's figures):

    make loop

Run the tests (builds the netlists, the logic and the Python environment,
then runs pytest):

    make test

CI runs `.ci/run`, which builds everything, runs `make test` and then
`signoff run signoff/deskew.toml` over every bench and corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (transistors) |
| `spice/` | SPICE blocks above the leaves: line, path, tree, divider, TDC, core |
| `rtl/` | control logic `dll_ctrl` in SystemVerilog |
| `benches/` | ngspice benches, their measurement code and the d_cosim wrappers |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
| `tests/` | pytest tests, test inputs in `tests/cases/` |
