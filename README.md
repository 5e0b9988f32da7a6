# KEIVA

KEIVA is a class-AB current follower for IHP SG13G2. It copies a bidirectional sensor current of up to
±50 uA, ten times its 5 uA bias, into a high-impedance output at 1.2 V, and is the current-input stage of a
duty-cycled, current-mode sensor interface. It is built on the floating-gate class-AB regulated cascode
mirror of "Wide-Swing Class AB Regulated Cascode Current Mirror" (Garde, Lopez-Martin et al., Sections II
and III): two-input floating-gate auxiliary amplifiers hold each mirror drain near VDS,sat, and battery
capacitors couple the input loop to both mirror gates. MOS switches reset every floating gate at each
wake-up, so the charge each gate holds comes from the wake-up itself, and no gigaohm resistor appears in
the IP.

## Block diagram

```
            EN ──► keiva_wake ──► RSTF/RSTS, ENI, RDY   (supply detector and settled hold of its own)
                        │ IBOK
                   keiva_bias ──► VBN/VBNC, VBP/VBPC, VB, VDTN/VDTP, VNQ/VPQ

  IN ──┬── keiva_inloop (MP7 common gate, 12 IB source and regulated sink from one     drawn
       │        │            reference array, GX buffer and lead network, IN hold)
       │        │ GX ── buffer ── GB
       │        │                  └── N battery ──► GN ── keiva_ncore (MN1/MN2, MN3/MN4)   drawn
       │        └── Cbat ─────────────────────────► GP ── keiva_pcore (MP1/MP2, MP3/MP4)   drawn
       ├── keiva_ncas (MN5) / keiva_pcas (MP5)        keiva_ncas (MN6) / keiva_pcas (MP6) ──► OUT
       └── keiva_inject (±50 uA test current, TEN/TSGN) ◄── keiva_selftest (tester pattern, RTL)
```

The leaf cells are xschem schematics in `xschem/`, joined by the SPICE levels `keiva_nhalf`, `keiva_phalf`
and the top `keiva` in `spice/`. `keiva_bias.sch` and `keiva_wake.sch` are typed out by the generators
beside them (`keiva_bias_gen.py`, `keiva_wake_gen.py`); the other schematics are hand-written. The mirror
core, `keiva_ncore` and `keiva_pcore`, is drawn by the Magic script `layout/keiva_core.tcl` and the input
loop `keiva_inloop` by `layout/keiva_inloop.tcl`, both with the procedures of `layout/keiva_draw.tcl`
(`layout/extblock.py` adds the EXTBlock layer over the rppd bodies that Magic writes without it). Every bench
of the follower simulates the extracted netlists of the three drawn cells. The self-test sequencer is `rtl/keiva_selftest.sv`, taken
through the stock OpenROAD flow by `flow/run.sh`. The Python model is `keiva/model.py`, and its bench
`keiva/modelbench.py` takes every parameter from block runs at the corner of the call. The datasheet is
`doc/datasheet.rst` with its plots in `doc/plots/`, the review table
`doc/design_review.rst`, the design failures met so far `doc/design_notes.rst`, and the tables of the sweeps
outside CI `doc/sweeps/`.

## Results

Every figure below comes from one `signoff run signoff/keiva.toml` of `.ci/run` on a fresh clone, which
runs each bench named in the table (`signoff sim signoff/keiva.toml BENCH` alone) at the corners named: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives
wcs), ff_hot (ff, 1.32 V, 85 C, passives bcs). The mirror core is simulated from its extracted layout and
the other blocks from their schematics with estimated wire loads.

| Row | Limit | tt | ss_cold | ff_hot | Run (bench) | Source |
|---|---|---|---|---|---|---|
| function_tt, function_all: worst copy error | ≤ 2 % of 50 uA | 0.38 | 1.00 | 0.28 | function | extracted core, other blocks schematic |
| thd_50u: THD at 50 uA, 100 kHz | ≤ -40 dB | -49.8 | -49.5 | -52.8 | thd | extracted core, other blocks schematic |
| vin_excursion: V(IN) over ±50 uA | ≤ 20 mV | 5.7 | 3.7 | 10.5 | input | extracted core, other blocks schematic |
| gain_err: mean - 3 sigma, mean + 3 sigma, 30 samples | ±2 % | -1.19, +0.86 | | | gain | extracted core, other blocks schematic |
| compliance: span at ±10 uA | ≥ 0.55 V | | 0.847 | | compliance | extracted core, other blocks schematic |
| wakeup: EN to 1 % at 10 uA | ≤ 5 us (stretch 2) | 1.49 | 1.61 | 1.43 | wakeup | extracted core, other blocks schematic |
| iq: quiescent supply current | ≤ 200 uA | 138 | | | supply | extracted core, other blocks schematic |
| ipd: power-down supply current | ≤ 100 nA | | | 88 | supply | extracted core, other blocks schematic |
| stability: least phase margin of six loops | ≥ 45 deg | 51.7 | 51.4 | 52.3 | stability | extracted core, other blocks schematic |
| startup: bias at 95 % after EN or supply ramp | ≤ 2 us | 0.13 | 0.16 | 0.13 | startup | extracted core, other blocks schematic |
| model_thd: model THD against the transistors', 50 uA | ≤ 3 dB | 0.98 (model) | | | model | model, against extracted transistors |
| logic_bench: failed checks of the sequencer testbench | 0 | 0 | | | seqtb | RTL in Icarus |
| logic_reset: outputs unknown after reset in Icarus | 0 | 0 | | | seqtb | RTL in Icarus |
| logic_violations: route and KLayout DRC of the sequencer | 0 | 0 | | | flow | routed sequencer, OpenROAD and KLayout |
| logic_setup_slack, logic_hold_slack: slow and fast, 5 % derate | ≥ 0 ns | 67.1, 0.19 | | | flow | routed sequencer, OpenROAD and KLayout |
| selftest_copy (own row): steps outside 1 uA at STROBE | 0 | 0 | 0 | 0 | selftest | extracted core, other blocks schematic |
| inject_plus / inject_minus (own rows) | 40 to 60 uA | 49.5 / -49.7 | 46.7 / -47.2 | 52.5 / -52.5 | function | extracted core, other blocks schematic |
| class_ab_centre (own row): I(MP1) at zero input | 2.5 to 10 uA | 4.97 | 4.31 | 6.10 | supply | extracted core, other blocks schematic |
| input_loop_gain (own row): at 100 kHz, centre | ≥ 34 dB | 35.0 | 35.3 | 35.4 | stability | extracted core, other blocks schematic |
| stability_pins (own row): copy against transient | ≤ 5 mV | 0.004 | 0.003 | 0.025 | stability | extracted core, other blocks schematic |
| ramp_centre, ramp_copy (own rows) after a supply ramp | 2.5 to 10 uA, ≤ 2 % | 5.01, 0.21 | 4.58, 0.85 | 5.98, 0.19 | startup | extracted core, other blocks schematic |
| function_hot_low (own row): 85 C, 1.08 V | ≤ 2 % of 50 uA | 1.77 | 2.55 | 1.82 | function | extracted core, other blocks schematic |
| window_copy (own row): -50 uA held 1 ms | ≤ 2 % of 50 uA | | | 8.3 | window | extracted core, other blocks schematic |

The logic rows come from command benches that simulate no analog corner, so they stand at tt. The model
bench runs the transistor THD and the model at the same corner, with the mirror core extracted. Both stretch
rows are met at every corner. The last two rows are not met; `signoff/pending` gives their best figures,
and `doc/attempts/` holds the three attempts made on each. `signoff run signoff/keiva_ncore.toml` and
`signoff/keiva_pcore.toml` sign the drawn cells off alone: DRC, LVS, the planted layout fault and one row
each on the extracted cell. Five planted faults are run as patches on a copy: the Cbat plate on VDD
(caught by function_tt), MP7 at 4 IB (stability, and it moves the model's second pole and noise), one C2
unit open (lvs), the injector sign step out of order (logic_bench), and the VDTN replica at the
strong-inversion ratio, which no row catches and which stays listed in `signoff/pending`.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up and work. The tools (ngspice 45, xschem, Magic, KLayout, Icarus Verilog,
OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, signoff) and the kit under
`$PDK_ROOT` are those of the design machine; `.ci/run` checks for them and installs the Python packages
(numpy, pytest, matplotlib, klayout).

| Command | Does |
|---|---|
| `make run` | builds the netlists and runs every bench of the whole follower at tt, printing its figures |
| `make test` | builds the netlists and runs the unit tests of the measurement code, the generators and the rule check |

The other targets are listed below. CI runs `.ci/run`, which builds the netlists and layouts, runs `make
test` and `make rules`, and then `signoff run` on every configuration in `signoff/`, from a clean clone.

| Target | Does |
|---|---|
| `make layout` | draws keiva_ncore, keiva_pcore and keiva_inloop into `build/layout/` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the three drawn cells |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make cosim` | compiles the sequencer for d_cosim into `build/cosim/` (the selftest bench needs it) |
| `make logic` | runs the sequencer testbench and the Icarus reset test |
| `make flow` | runs the sequencer through the stock OpenROAD flow, the kit's DRC and timing |
| `make plots` | runs the model, thd, compliance and wakeup benches for the plots and draws `doc/plots/` |
| `make replot` | redraws `doc/plots/` from the runs in `build/plots/` |
| `make blocks` | runs the testbenches of keiva_bias, keiva_wake and keiva_inject at tt (notes in `doc/blocks/`) |
| `make crossings` | function, stability and startup at ten crossings of process, supply, temperature and passives |
| `make mismatch` | function and gain (copy, gain error and offset) over 30 fixed-seed samples at tt |
| `make sensorcap` | stability, thd and the ±50 uA step at tt and ss_cold with 2 pF to 1 nF of sensor |
| `make powerdown` | power-down current over 1 ms at ff_hot, split by block |
| `make centre` | class-AB centre after a 60 mV supply drop, over 2 ms at tt and ff_hot |

The last five write their tables to `doc/sweeps/`, each naming the target that made it.

## Sign-off

The project needs `signoff`, the sign-off tool of the design flow (read `signoff help`). It runs the
benches at every corner with a short fixed-seed mismatch run where matching matters, and holds each
figure to the specification's rows, which are locked in `signoff/keiva.limits.toml`. Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.
