# porphase

porphase is a 900 MHz receive front end for a sub-GHz industrial radio in SKY130. An inverter transconductor
drives RF current through an off-core LC tank into a four-phase passive mixer with 25% LO phases, and an RC
polyphase stage with a fully differential OTA combines the four arms so that the upper sideband passes and the
image at LO - IF cancels. Its headline figure is image rejection at a 10 MHz IF, held from -40 to 125 C on a
1.62 to 1.98 V supply with a 3-bit trim of the combiner resistors. It ships as a hard macro with power-down and a
sequenced wake-up.

```
rf_in --[transconductor]--Cc--+-- lx --(10 nH, Q 10, off core)-- vss
                              |
                        [switch_bank]  Cx, 4 x nfet_01v8, arms R_H to vcm, C_H to vss
                          a1 a2 a3 a4
                           |  |  |  |
                        [combiner]  RC polyphase, R1 trim, R_S, R_F
                              |
                            [ota] ------------------------------> if_p, if_n
lo_p, lo_n --[lo_generator]--> ph1..ph4 (25%, 900 MHz)
clk_seq, en --[sequencer]--> bias_en lo_en div_rst sw_en ready
iref --[bias]--> ib_gm, ib_ota, vcm
```

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file, and the top cell
`cells/porphase.spice` only wires them. The sequencer is SystemVerilog in `rtl/`, run in the benches through
ngspice's d_cosim with Icarus, and as kit standard cells from Yosys in the power-down bench.

## Results

All figures are from schematics (no block is drawn yet), at the corners of the sign-off configuration. The
run that made them is named in each row.

RESULTS_TABLE

The noise figure is an estimate from `.noise`, since ngspice has no periodic noise analysis and its devices are
silent in transient. Rows still open are listed with their reason in `signoff/pending`.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make function` | the main job: builds the sequencer and runs the whole circuit from en at the typical corner |
| `make test` | builds everything from source, runs the unit tests and the Icarus smoke run, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages in `requirements.txt` and calls `make test`.

## Tools

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with the d_cosim code model and Icarus Verilog 13 (`ivlng.so` and `ivlng.vpi` installed beside
  ngspice), Yosys with `read_slang`, Python 3.11 with NumPy and pytest.
- The SKY130 kit under `$PDK_ROOT` (sky130A, with sky130_fd_sc_hd).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | block subcircuits, the top cell and the co-simulated sequencer view |
| `rtl/`, `synth/`, `scripts/` | sequencer RTL, its Yosys script and the netlist writer for the gate-level view |
| `benches/` | ngspice decks and command benches, with their post-processing in `benches/post/` |
| `porphase/` | measurement code shared by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review findings, design failures and attempt records |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/fixtures/` files taken from elsewhere |
