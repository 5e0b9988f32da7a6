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
            EN ──► keiva_wake ──► RSTF/RSTS, ENI, RDY   (supply detector, settled hold, supply-rise detector)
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

The figures below come from one `signoff run signoff/keiva.toml` of the committed design on this
machine, which runs each bench named in the table (`signoff sim signoff/keiva.toml BENCH` alone) at
the corners named: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs), ff_hot (ff, 1.32 V,
85 C, passives bcs). The mirror core and the input loop are simulated from their extracted layouts
and the other blocks from their schematics with estimated wire loads.

| Row | Limit | tt | ss_cold | ff_hot | Run (bench) |
|---|---|---|---|---|---|
| function_tt, function_all: worst copy error | ≤ 2 % of 50 uA | 0.37 | 0.47 | 0.38 | function |
| thd_50u: THD at 50 uA, 100 kHz | ≤ -40 dB | -50.1 | -49.6 | -52.7 | thd |
| vin_excursion: V(IN) over ±50 uA | ≤ 20 mV | 11.1 | 5.4 | 18.8 | input |
| gain_err: mean ± 3 sigma, 30 samples | ±2 % | -1.33 to +1.07 | | | gain |
| offset (own row): mean ± 3 sigma, 30 samples | ±1 uA | -0.53 to +0.92 | | | gain |
| offset_nominal (own row) | ±0.25 uA | 0.141 | 0.195 | 0.133 | gain |
| compliance: span at ±10 uA | ≥ 0.55 V | | 0.848 | | compliance |
| wakeup: EN to 1 % at 10 uA | ≤ 5 us (stretch 2) | 1.64 | 1.94 | 1.41 | wakeup |
| iq: quiescent supply current | ≤ 200 uA | 194.6 | | | supply |
| ipd: power-down supply current | ≤ 100 nA | | | 89.1 | supply |
| stability: least phase margin, 10 pF | ≥ 45 deg | 55.9 | 58.6 | 55.4 | stability |
| stability_csen_2p (own row) | ≥ 45 deg | 55.9 | 56.0 | 55.3 | stability |
| stability_csen_100p (own row) | ≥ 45 deg | 32.0 | 35.1 | 29.4 | stability |
| input_loop_gain (own row): 100 kHz, centre | ≥ 34 dB | 35.16 | 35.08 | 35.19 | stability |
| inhold_step (own row): V(IN) step at release, ±50 uA | ±20 mV | 2.6 | 10.0 | 13.5 | inhold |
| inloop_balance (own row, keiva_inloop alone) | ±0.5 uA | met | met | met | inloop_tb |
| function_hot_low (own row): 85 C, 1.08 V | ≤ 2 % of 50 uA | 0.92 | 1.17 | 0.89 | function |
| window_copy (own row): -50 uA held 1 ms | ≤ 2 % of 50 uA | | | 2.24 | window |
| selftest_copy (own row): steps outside 1 uA | 0 | 0 | 0 | 0 | selftest |
| class_ab_centre (own row) | 2.5 to 10 uA | 4.59 | 3.63 | 5.40 | supply |
| startup: bias at 95 % | ≤ 2 us | 0.13 | 0.16 | 0.12 | startup |
| ramp_centre, ramp_copy (own rows): 10 us ramp | 2.5 to 10 uA, ≤ 2 % | 4.74, 0.23 | 4.16, 0.33 | 5.43, 0.23 | startup |
| slow_ramp_iq (own row): 100 us ramp | ≤ 200 uA | 196.1 | | | ramp |
| slow_ramp_centre, slow_ramp_copy (own rows) | 2.5 to 10 uA, ≤ 2 % | 5.23, 0.33 | 4.17, 0.43 | 6.73, 0.37 | ramp |
| model_thd: model against transistors | ≤ 3 dB | 1.30 (model) | | | model |
| logic rows | 0 / ≥ 0 ns | 0, 0, 0, 67.1, 0.19 | | | seqtb, flow |

The stability at 100 pF and the active window are not met; `signoff/pending` gives their
figures, and `doc/attempts/` holds the three attempts on each. `signoff run signoff/keiva_ncore.toml`,
`signoff/keiva_pcore.toml` and `signoff/keiva_inloop.toml` sign the drawn cells off alone: DRC, LVS
and one row each on the extracted cell. Six planted faults are run as patches on a copy: the Cbat
plate on VDD (caught by function_tt), MP7 at 4 IB (vin_excursion), one sink reference unit at half
width (offset_nominal), one C2 unit open (lvs), the injector sign step out of order (logic_bench),
and the VDTN replica at the strong-inversion ratio, which no row catches and which stays listed in
`signoff/pending`.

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
| `make ramps` | power-on by supply ramps of 1 us to 1 ms with EN high, at tt, ss_cold, ff_hot, ff_cold_hv and ss_hot_lv |

The last six write their tables to `doc/sweeps/`, each naming the target that made it.

## Sign-off

The project needs `signoff`, the sign-off tool of the design flow (read `signoff help`). It runs the
benches at every corner with a short fixed-seed mismatch run where matching matters, and holds each
figure to the specification's rows, which are locked in `signoff/keiva.limits.toml`. Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.
