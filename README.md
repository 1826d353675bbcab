# weldo

weldo is a 1.2 V, 20 mA core-supply regulator for microcontrollers on IHP
SG13G2, with a production test mode. It runs from 3.0 to 3.6 V and holds its
output within ±30 mV of 1.20 V before trim, with an external ceramic
capacitor of 0.47 to 1 µF.

The pass device is an sg13_hv NMOS source follower. The error amplifier uses
the self-power technique: its first stage, an sg13_lv PMOS pair, runs from the
regulated output and compares VOUT/3 with the 0.40 V bench reference at VREF.
An sg13_hv cascode second stage from VIN drives N2, which is referred to VSS,
and an hv PMOS follower buffers N2 onto the pass gate VG. Every path from VIN
into N2 and VG is a current source, so input ripple does not reach the gate.
The output capacitor sets the dominant pole. A test block (dummy load in 5 mA
steps, a short switch and a window comparator) lets a tester accept or reject
the part without a load board, under the control of a SystemVerilog
sequencer.

```
 VIN ──┬───────────────┬──────────────────────┬───────────────────┐
       │               │                      │                   │
   weldo_bias     weldo_ea stage 2       weldo_ilim ◄── ISENSE ── weldo_pass
   beta multiplier  hv cascode ── N2 ──► buffer ── VG ──────► hv NMOS follower
   and start-up       ▲      ▲      ▲ IBUF   ▲                 and 1:150 sense
       │ IB_*         │ n1   │ pull-down     │                    │
       ▼          weldo_ea stage 1     HOLD ◄─ weldo_startup       ▼
 VREF ──────────► lv PMOS pair (runs from VOUT) ◄─ VFB ◄─ weldo_divider ◄─ VOUT ─► load, COUT
                                                                          │
 VWLO, VWHI ──► weldo_window ── WIN_LO_OK, WIN_HI_OK, ILIM_OK ──┐   weldo_testload
                  ▲ TEST_EN                                     ▼     ▲ LOAD[3:0], SHORT
 CLK, RST_N, START ─────────────────────────────────────► weldo_seq (VDDD) ─► STATUS[6:0], DONE
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the
whole run `signoff run signoff/weldo.toml -j 2` made on 2026-12-24 in this
tree after the bias was cascoded, which ended in SIGNOFF OPEN. The corners are tt (3.3 V, 27 °C), ss_cold
(3.0 V, −40 °C, wcs passives) and ff_hot (3.6 V, 105 °C, bcs passives).
"Worst" is the worst figure over every corner the row runs at, and "where"
names that corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| output_error_high (mean + 3σ, 20 samples) | ≤ 30 mV | 11.6 mV | ss_cold, 105 °C | met |
| output_error_low (mean − 3σ, 20 samples) | ≥ −30 mV | −13.1 mV | ff_hot, 105 °C | met |
| output_error_high_stretch, output_error_low_stretch | ±15 mV | 11.6, −13.1 mV | ss_cold, ff_hot, 105 °C | met, stretch |
| load_regulation (0 to 20 mA, 3.0 V) | ≤ 15 mV | 3.35 mV | ss_cold | met |
| psr_1ma (100 kHz, 1 µF) | ≥ 45 dB | 68.4 dB | ff_hot | met |
| psr_20ma (100 kHz, 1 µF) | ≥ 45 dB | 62.5 dB | ss_cold | met |
| psr_1ma_stretch, psr_20ma_stretch | ≥ 60 dB | 68.4, 62.5 dB | ff_hot, ss_cold | met, stretch |
| undershoot (0.1 to 20 mA in 1 µs) | ≤ 80 mV | 4.6 mV | ss_cold | met |
| short_circuit | 30 to 60 mA | 36.8 to 44.0 mA | ss_cold, ff_hot | met |
| short_circuit_3sigma (20 samples) | 30 to 60 mA | 34.9 to 45.9 mA | ss_cold, ff_hot | met |
| ilim_stable | ≤ 10 % | 0.00002 % | ss_cold | met |
| status_accepts_1v20 | accepted | accepted | every corner | met |
| status_rejects_1v15, status_rejects_1v25 | rejected | rejected | every corner | met |
| quiescent (test block off) | ≤ 120 µA | 91.3 µA | tt | met |
| phase_margin (0.47 and 1 µF, 0 to 20 mA) | ≥ 45° | 80.8° | tt, 0.47 µF, 20 mA | met |
| startup_overshoot | ≤ 1.30 V | 1.203 V | ss_cold, 1 µF | met |
| startup_settles (1 ms after the ramp) | ≤ 30 mV | 2.7 mV | ss_cold, 0.47 µF | met |
| bias_startup | ≤ 20 µs | 10.6 µs | ss_cold | met |
| function_typical, function (2 to 18 mA at 1 MHz, VIN ripple) | ≤ 30 mV | 2.2 mV (tt), 4.8 mV | ff_hot | met |
| logic_bench, logic_reset | 0 | 0, 0 | RTL | met |
| window_trip_low, window_trip_high (weldo_window alone) | ±5 mV | 0.28, −0.28 mV | tt | met |
| window_flags_disabled, window_flags_bias_open, window_flags_vddd_absent | ≤ 0.1 V | 12 µV | ff_hot | met |
| window_ilim_flag | ≥ 0.9 V | 1.08 V | ss_cold | met |
| model_psr_agreement | ≤ 3 dB | none | | pending, no model yet |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | none | | pending, no flow yet |

The window rows are the project's own and hold the fail-safe cases of the
window comparator. The PSR rows are met on the schematic only. The specification asks for them
on the extracted core, which waits for the layout. Everything still open is
listed, with its reason, in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, which judges every row of `signoff/weldo.limits.toml` over corners
and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` took 367 s on 8 cores in a fresh clone with an empty HOME, of which
the sign-off run's spec check took 320 s (about 36 CPU minutes). The slowest
bench is status, whose runs take up to 135 s each, because the sequencer runs
through d_cosim for 360 µs of transient.

## Set-up and use

The machine needs ngspice 45 with XSPICE and its Icarus link (ivlng), Icarus
Verilog, Magic, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run`
installs the Debian packages that the project adds (make, patch, git,
python3-pytest, python3-numpy, and klayout for its Python module) and fails if
one of the tools above is missing.

```
make function    # the main job: the whole circuit with a toggling load at the typical corner
make test        # the project's tests, as CI runs them
make psr_sweep   # PSR from 10 Hz to 10 MHz at 20 mA, ss_cold; not run in CI
make noise       # output noise at 1 and 20 mA, tt, with its five largest sources; not run in CI
make layout      # weldo_ea and weldo_divider drawn by Magic into build/layout/
make layout_plots  # the pictures of both drawn cells in doc/plots/
make crossings   # the shortest bench of each block at the crossings of the ranges; not run in CI
make swsoa       # short circuit, start-up and status at ff_hot with the kit's SWSOA = 1; not run in CI
```

The psr_sweep and noise benches feed no row, so `signoff run` leaves them out.
Their figures, the crossing runs and the SWSOA runs are recorded in
doc/design_notes.rst and doc/design_review.rst.

`signoff sim signoff/weldo.toml BENCH --corner tt` runs one bench while
designing and leaves each run's deck and log under `build/signoff/`.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block, and the top weldo.spice |
| rtl/ | the sequencer, and the wrapper that ngspice loads through d_cosim |
| tb/ | the sequencer's self-checking bench, reset test and its script |
| benches/ | one ngspice deck a bench, and the shared fixture |
| layout/ | the Magic scripts of weldo_ea and weldo_divider, the resistor-layer step, the project's own LU.b and wide-metal measure (rules.py) and the PNG writer |
| signoff/ | weldo.toml (the whole circuit, kind models), weldo_ea.toml and weldo_divider.toml (the drawn blocks, kind analog), the locked limits and the pending list |
| doc/ | design review, design notes and the layout pictures (doc/plots, written by `make layout_plots`) |
| tests/ | tests of the benches' measurements on stand-ins, of their guards with the pass device held off, of the logic script and of rules.py, with cases/ (stand-ins and the planted faults) |
