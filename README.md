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
The output capacitor sets the dominant pole. The current limit holds a
settled short near 40 mA, and a fast path pulls VG down within nanoseconds
when the sense current passes 1.1 times the limit, so a hard short of VOUT
draws at most about 110 mA from VIN while the limit loop takes over. A test block (dummy load in 5 mA
steps, a short switch and a window comparator) lets a tester accept or reject
the part without a load board, under the control of a SystemVerilog
sequencer.

A five-bit two's-complement code on TRIM[4:0] (VDDD logic, pulled down
inside, so an open or unpowered input reads 00000) moves the divider's tap
in steps of about 0.22 % of VOUT over −3.3 to +3.3 %. The decoder and its
switch tree run from VOUT, and a 7.6 MΩ bleed from the nominal tap keeps the
amplifier's input on the divider while the switches are dark.

```
 VIN ──┬───────────────┬──────────────────────┬───────────────────┐
       │               │                      │                   │
   weldo_bias     weldo_ea stage 2       weldo_ilim ◄── ISENSE ── weldo_pass
   beta multiplier  hv cascode ── N2 ──► buffer ── VG ──────► hv NMOS follower
   and start-up       ▲      ▲      ▲ IBUF   ▲                 and 1:150 sense
       │ IB_*         │ n1   │ pull-down     │                    │
       ▼          weldo_ea stage 1     HOLD ◄─ weldo_startup       ▼
 VREF ──────────► lv PMOS pair (runs from VOUT) ◄─ VFB ◄─ weldo_divider ◄─ VOUT ─► load, COUT
                                                          ▲ TRIM[4:0]
                                                                          │
 VWLO, VWHI ──► weldo_window ── WIN_LO_OK, WIN_HI_OK, ILIM_OK ──┐   weldo_testload
                  ▲ TEST_EN                                     ▼     ▲ LOAD[3:0], SHORT
 CLK, RST_N, START ─────────────────────────────────────► weldo_seq (VDDD) ─► STATUS[6:0], DONE
```

weldo_ret, a capless retention regulator on the same VIN, VSS and VREF
pins, keeps a microcontroller's retention domain at 1.20 V for loads up to
1 mA, with only the domain's own 100 pF to 1 nF at its output and
2.53 µA from VIN at no load. Its hv NMOS follower is driven by an
amplifier whose lv first stage runs from VRET, and a pair of capacitive
twins moves the pass gate within a 1 µs load step, which the slow loop
alone could not answer.

The always-on domain drives weldo's EN pin at VRET levels. With EN low or
open (it is pulled down inside) the main regulator's bias is off, its pass
gate is held at VSS and VOUT falls to 0 V, while weldo_ret holds the
retention domain. EN high starts the main regulator at full VIN into its
discharged output capacitor once its bias is up; the current limit bounds
that start as it bounds a hard short.

```
 VIN ──┬────────────────┬─────────────────────────┬──────────────────┐
       │                │                         │                  │
 weldo_ret_bias    weldo_ret_ea stage 2     weldo_ret_boost     weldo_ret_pass
 beta multiplier   hv mirrors, kick ──► VG ◄── CC ── Y ◄── twins   hv NMOS follower
 and start-up           ▲                              ▲ CUP, CDN   │
       │ IB_*           │                              │            ▼
 VREF ─────────► lv PMOS pair (runs from VRET) ◄─ VFB ◄─ weldo_ret_divider ◄─ VRET ─► domain, 100 pF to 1 nF
```

## Results

The datasheet, doc/datasheet.rst, lists every row of the specification with
its limit, its worst figure, the corner where it falls and whether it comes
from the model, the transistors or the routed sequencer. The table below
comes from the whole run `signoff run signoff/weldo.toml` that `.ci/run`
made in a fresh clone of commit d0139f0 with an empty HOME. That run ends in SIGNOFF OPEN: every row of
the specification is met, and the one row that misses, the project's
trimmed_err_high, stands on `signoff/pending` with its best figure and the
records of three attempts that show it out of reach. weldo_bias, weldo_ea,
weldo_divider and weldo_pass are drawn, and every bench simulates their
extraction (capacitance only). The other blocks are schematics with
estimated wire loads.

| Row | Limit | Worst | Where |
|---|---|---|---|
| output_error_high, output_error_low (mean ± 3σ, 20 samples) | ±30 mV | 7.59, −11.31 mV | ss_cold 105 °C, ff_hot −40 °C |
| load_regulation (0 to 20 mA, 3.0 V) | ≤ 15 mV | 5.45 mV | ff_hot |
| psr_1ma, psr_20ma (100 kHz, 1 µF) | ≥ 45 dB | 60.13, 58.43 dB | ff_hot |
| undershoot (0.1 to 20 mA in 1 µs) | ≤ 80 mV | 5.85 mV | ff_hot |
| short_circuit, short_circuit_3sigma | 30 to 60 mA | 35.53 to 44.79 mA | ss_cold, ff_hot |
| status_accepts_1v20, status_rejects_1v15, status_rejects_1v25 | accepted, rejected | as required | every corner |
| quiescent (test block off, EN high) | ≤ 120 µA | 98.28 µA | tt |
| phase_margin (0.47 and 1 µF, 0 to 20 mA) | ≥ 45° | 59.5° | tt, 0.47 µF, 20 mA |
| startup_overshoot, startup_settles, bias_startup | 1.30 V, 30 mV, 20 µs | 1.201 V, 1.59 mV, 16.9 µs | ff_hot |
| function_typical, function | ≤ 30 mV | 5.04 mV (tt), 5.04 mV | tt |
| model_psr_agreement | ≤ 3 dB | 0.098 dB | ff_hot |
| hard_short_peak, hard_short_excess (10 mΩ short, 0 and 20 mA, 0.47 and 1 µF) | ≤ 150 mA, ≤ 0.5 µs | 107.5 mA, 0.341 µs | ss_cold, 20 mA |
| fast_threshold_ratio (mean ± 3σ, 20 samples) | 1.05 to 1.16 | 1.071 to 1.144 | ff_hot |
| logic_bench, logic_reset | 0 | 0, 0 | RTL |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 748.6 ns, 0.115 ns | slow, fast |
| trimmed_err_high (after trim, mean + 3σ, 20 samples) | ≤ 6 mV | 8.78 mV, missed, out of reach | ff_hot |
| trimmed_err_low (after trim, mean − 3σ, 20 samples) | ≥ −6 mV | −4.03 mV | tt |
| trim_step_min, trim_step_max (in 2.4 mV steps) | 0.5 to 1.5 | 0.988, 1.142 | ss_cold, ff_hot |
| trim_range_low, trim_range_high | ≤ −3.0 %, ≥ +3.0 % | −3.27, +3.27 % | ss_cold |
| startup_overshoot_vddd_absent, startup_settles_vddd_absent | 1.30 V, 30 mV | 1.201 V, 1.59 mV | ff_hot |
| en_off_current (EN low, VIN current) | ≤ 1 µA at tt | 0.0036 µA (0.0026 at ss_cold, 0.048 at ff_hot) | tt |
| en_start_peak, en_start_excess (EN start into a discharged COUT, 0.47 and 1 µF) | ≤ 150 mA, ≤ 0.5 µs | 59.8 mA, 0 µs | ff_hot |
| en_start_overshoot, en_start_settles | ≤ 1.30 V, ≤ 30 mV | 1.201 V, 0.87 mV | ff_hot |
| ret_disturb_mv (VRET while weldo is enabled, stepped, shorted and disabled) | ≤ 20 mV | 1.29 mV | ss_cold |
| edge_undershoot (2 ns edge from 0 and 0.1 mA to 20 mA, 0.47 and 1 µF, capacitor on the VOUT pad) | ≤ 20 mV | 9.42 mV | ss_cold |

weldo_ret's configuration, signoff/weldo_ret.toml, holds the project's rows
for the retention regulator and ends in SIGNOFF PASS in the same CI run (at
commit cb0760f), on the schematics of its blocks, none of which is drawn
yet. Its planted fault, the twins' coupling capacitor returned to VRET, is
caught by ret_undershoot_mv.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ret_error_high, ret_error_low (mean ± 3σ, 20 samples, 3.0 and 3.6 V, 0 and 1 mA, −40 to 105 °C) | ±30 mV | +19.42, −19.72 mV | ss_cold 105 °C, ff_hot −40 °C |
| ret_undershoot_mv, ret_overshoot_mv (10 µA to 1 mA in 1 µs and back, 100 pF and 1 nF) | ≤ 100 mV | 61.09, 64.31 mV | ff_hot, 100 pF |
| ret_phase_margin (0, 0.1 and 1 mA, 100 pF and 1 nF, twins in the loop) | ≥ 45° | 50.0° | ff_hot, 1 nF, 1 mA |
| ret_startup_peak (10 µs VIN ramp, settled within 100 µs) | ≤ 1.30 V | 1.250 V | ff_hot, 1 nF |
| ret_iq_ua (no load, from a transient) | ≤ 5 µA | 2.53 µA | tt |
| ret_function_typical (1 mA wake-ups, 470 pF) | ≤ 100 mV | 58.25 mV | tt |

The output error's stretch row (±15 mV) is met. The PSR stretch aim of
60 dB is met at 1 mA (60.13 dB) and missed at 20 mA, ff_hot (58.43 dB): the
redesigned amplifier's gain no longer rises at ff_hot, and the drawn bias
couples a little supply ripple in. The stretch row gates nothing, and the
miss is listed in `signoff/pending`. The drawn blocks' own configurations end
in SIGNOFF PASS: ea_offset −2.22 to +1.03 mV over the three corners (±3.3 mV,
20 samples; −2.39 to +1.52 mV with 100 samples, run before the bias's
shield routing), ea_area 11,224 µm²
(≤ 15,000 µm²), divider_ratio −0.067 to +0.070 % at mean ± 3σ over the corners (±0.17 %) and pass_ratio_error_pct
−3.80 % (±8 %). Output noise from 10 Hz to 100 kHz is 38.6 to 48.6 µV rms
over the corners at 1 and 20 mA (`make noise`, from .noise, run before the
trim divider), under the 50 µV aim.

After a trim at 27 °C, 3.3 V and 10 mA, each sample spreads about 8 mV over
line, load and temperature, and the 2.6 mV step's quantisation adds a sigma
of 0.7 mV, so the trimmed error above three times VREF reaches 8.1 to
9.0 mV at mean + 3σ against the project's 6 mV aim (CI run at 5e65cdf); below,
−4.1 to −4.4 mV holds. The trim rows at the end codes −16 and +15 (stability, PSR, start-up
and the status sequence) run in `make trim_ends`, whose results are in
doc/design_notes.rst. Anything still open is listed, with its reason, in
`signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, which judges every row of `signoff/weldo.limits.toml` over corners
and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` took 1346 s (22 min 26 s) of wall time and 161 CPU minutes of
user time (9666 s, and 106 s of system time, from `/usr/bin/time -v
.ci/run`) on 8 cores in a fresh clone of commit d0139f0 with an empty HOME.
That is over the 150 CPU minutes that a 2-core machine can finish within
its 120 minutes (design review, DR-38): the pass cut the status, trim and
accuracy benches, and added the EN start, VRET disturbance and 2 ns edge
rows. Inside that run the whole-circuit configuration's spec check took
1181 s and its planted faults 152 s; the drawn blocks' configurations,
weldo_ret's and the project's 197 tests (225 s on `pytest -n auto`) run
beside it. By the timestamps of each run folder under
build/signoff/weldo/spec, the slowest bench is accuracy (180 runs, 1736 s
in all), then short_circuit (63 runs, 1624 s), trim (63 runs, 1504 s, up
to 124 s a run) and status (9 runs, 1314 s, up to 166 s a run). The
whole-circuit benches simulate the extracted bias, amplifier, divider (with
its 62-switch trim tree and decoder) and pass device, whose 161 extracted
fingers `make layout` merges into nine instances with m (design notes,
Pass fingers merged). The trim end-code sweep (`make trim_ends`) took
22 min 52 s on 8 cores at commit 7289c7c and runs outside CI; its EN start
part is recorded in the design notes.

## Set-up and use

The machine needs ngspice 45 with XSPICE and its Icarus link (ivlng), Icarus
Verilog, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME` with its OpenROAD, Yosys and KLayout, and `signoff`. `.ci/run`
installs the Debian packages that the project adds (make, patch, git,
python3-pytest, python3-pytest-xdist, python3-numpy, python3-matplotlib,
and klayout for its Python module) and fails if
one of the tools above is missing.

```
make function    # the main job: the whole circuit with a toggling load at the typical corner
make ret_function  # the retention regulator with its domain's load toggling at the typical corner
make test        # the project's tests, as CI runs them
make psr_sweep   # PSR from 10 Hz to 10 MHz at 20 mA, ss_cold; not run in CI
make psr_curves  # PSR from 10 Hz to 10 MHz at 1 and 20 mA, 0.47 and 1 uF, every corner, into doc/; not run in CI
make noise       # output noise at 1 and 20 mA at every corner, with its five largest sources; not run in CI
make layout      # weldo_bias, weldo_ea, weldo_divider and weldo_pass drawn by Magic into build/layout/, and
                 # the pass device's extraction with its parallel fingers merged (build/extracted/)
make flow        # weldo_seq through OpenROAD into build/flow/, with its route and slack figures
make layout_plots  # the pictures of the drawn cells in doc/plots/
make plots       # the datasheet's plots at tt in doc/plots/ (model PSR and noise, transients); not run in CI
make model       # the model bench at tt, with its curves in build/signoff/model/spec/model/tt/model.json
make crossings   # the shortest bench of each block at the crossings of the ranges; not run in CI
make swsoa       # short circuit, start-up and status at ff_hot with the kit's SWSOA = 1; not run in CI
make trim_ends   # stability, PSR, start-up, EN start and status at trim codes -16 and +15; not run in CI
```

The psr_sweep and noise benches feed no row, so `signoff run` leaves them out.
Their figures, the crossing runs and the SWSOA runs are recorded in
doc/design_notes.rst and doc/design_review.rst.

`signoff sim signoff/weldo.toml BENCH --corner tt` runs one bench while
designing and leaves each run's deck and log under `build/signoff/`.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block, and the tops weldo.spice and weldo_ret.spice |
| rtl/ | the sequencer, and the wrapper that ngspice loads through d_cosim |
| tb/ | the sequencer's self-checking bench, reset test and its script |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, run script, per-corner timing and the report reader |
| benches/ | one ngspice deck a bench (weldo_ret's named ret_*), the shared fixture and boards (en_board.spice holds weldo and weldo_ret together for the EN start and ret_disturb), and the trim search (trim.py with its deck trim.sp) |
| layout/ | the Magic scripts of weldo_bias, weldo_ea, weldo_divider and weldo_pass, their shared drawing primitives, the resistor-layer step, the parallel-finger merge of the pass device's extraction (merge_parallel.py), the project's own LU.b and wide-metal measure (rules.py) and the PNG writer |
| signoff/ | weldo.toml (the whole circuit, kind models), weldo_ea.toml, weldo_divider.toml and weldo_pass.toml (the drawn blocks, kind analog), weldo_ret.toml (the retention regulator, kind models), the locked limits and the pending list |
| model/ | the regulator's equations (weldo.py), its block decks and the bench that runs them against the transistors |
| doc/ | the datasheet, design review, design notes, the plot script, the pictures in doc/plots (the layouts written by `make layout_plots`, the transient plots by `make plots`) and, in doc/attempts, the records of the three attempts on a row out of reach |
| tests/ | tests of the benches' measurements on stand-ins, of their guards with the pass device held off (weldo's and weldo_ret's), of the logic script, of the model, of the flow's report reader, of rules.py, of the finger merge and of the plot script's data reader, with cases/ (stand-ins and the planted faults) |
