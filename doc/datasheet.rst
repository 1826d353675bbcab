weldo
=====

1.2 V, 20 mA core-supply regulator with production test mode, IHP SG13G2

Description
-----------

weldo is a linear regulator for the core supply of a microcontroller. It runs
from 3.0 to 3.6 V at VIN and holds VOUT at three times the 0.40 V reference at
VREF, within ±30 mV of 1.20 V before trim, over line, load from 0 to 20 mA,
−40 to 105 °C and mismatch. A five-bit trim code TRIM[4:0] moves the
divider's tap in steps of about 0.22 % over −3.3 to +3.3 %. Trimmed at 27 °C,
3.3 V and 10 mA, VOUT stays within −4.5 to +8.7 mV of three times VREF over
line, load and temperature (mean ± 3σ of 20 samples): the project's ±6 mV
aim after trim is met below and missed above (Output trim). It is stable with an external ceramic capacitor
of 0.47 to 1 µF and draws 98 µA with the test block off and EN high.

The pass device is an hv NMOS source follower, so VOUT is a low-impedance
node at every frequency and the output capacitor sets the loop's dominant
pole. The error amplifier uses the self-power technique. Its first stage, an
lv PMOS pair with an NMOS mirror, runs from VOUT and compares VOUT/3 with
VREF. A cascoded hv second stage from VIN drives N2, which is referred to
VSS, and an hv PMOS follower buffers N2 onto the pass gate VG. Every path from
VIN into N2 and VG is a cascoded current source, so supply ripple hardly
reaches the pass gate. A current limit senses a 1:150 copy of the pass device
and pulls N2 down above about 40 mA.

A test block lets a production tester accept or reject the part with no load
board. Under the control of the sequencer weldo_seq, a dummy load steps VOUT
through 0, 5, 10 and 20 mA, a switch shorts VOUT, and a window comparator and
the current limit's flag are latched into a seven-bit status word.

weldo_ret, a capless 1 mA regulator for the retention domain on the same
VIN, VSS and VREF pins, is described under Retention regulator. The
always-on domain that weldo_ret supplies drives EN, so the main regulator
can be switched off while VRET holds the retention domain (Enable and
modes).

Block diagram
-------------

::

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

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
     - Supply
     - Current
   * - weldo_bias
     - cascoded hv beta multiplier on rppd with its own start-up, sinking 1
       to 5 µA into each block
     - VIN
     - 10 µA
   * - weldo_ea
     - error amplifier: stage 1 from VOUT, cascoded stage 2 from VIN, N2 to
       VG buffer
     - VOUT, VIN
     - 70 µA
   * - weldo_divider
     - rppd string of three 40 kΩ arm units and 45 step units with 32 taps,
       a 32-to-1 lv switch tree to VFB with its decoder on VOUT, a 7.6 MΩ
       rhigh bleed from the nominal tap, feed-forward capacitor across the
       upper arm
     - VOUT
     - 10 µA
   * - weldo_pass
     - 3 mm hv NMOS follower at L = 0.6 µm, 1:150 sense finger, VG − VOUT
       clamp
     - VIN
     - load
   * - weldo_ilim
     - sense cascode, limit amplifier against VREF, fast path on VG above
       1.1 times the limit, IBUF share of the sense current, ILIM_HV flag
     - VIN
     - 5.5 µA
   * - weldo_startup
     - holds stage 2's input low while VOUT is below about 0.8 V
     - VIN
     - 2 µA
   * - weldo_testload
     - four 5 mA rppd load units and the short switch, with VDDD drivers
     - VOUT, VDDD
     - 0
   * - weldo_window
     - two hv comparators against VWLO and VWHI, level shifters for TEST_EN
       and the three flags
     - VIN, VDDD
     - 0 off, 20 µA on
   * - weldo_seq
     - test sequencer, SystemVerilog, standard cells
     - VDDD
     - leakage

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Description
   * - VIN
     - supply
     - 3.0 to 3.6 V
     - input supply of every hv branch and of the pass device
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.20 V, 0 to 20 mA
     - regulated output, with 0.47 to 1 µF ceramic outside the IP
   * - VREF
     - input
     - 0.40 V
     - reference, sets VOUT = 3·VREF and the current limit, pulled down
       inside by about 0.1 µA
   * - EN
     - input
     - VRET logic
     - enable from the always-on domain; low or open switches the bias off
       and holds VG at VSS, high starts the regulator once the bias is up;
       pulled down inside (about 5 uA until OFF lets go, none while held
       high)
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer, flag outputs and switch drivers, never tied to VOUT
   * - TRIM[4:0]
     - input
     - VDDD logic
     - two's-complement output trim, positive codes raise VOUT, pulled down
       inside (about 1 µA from a driven pin), so an open or unpowered input
       reads 00000
   * - VWLO, VWHI
     - input
     - 1.17 V, 1.23 V
     - window references from the tester, pulled so that an open reference
       fails the part
   * - CLK
     - input
     - VDDD logic
     - tester clock, 1 MHz nominal
   * - RST_N
     - input
     - VDDD logic
     - reset, asserted low
   * - START
     - input
     - VDDD logic
     - starts the test sequence on its rising edge
   * - STATUS[6:0]
     - output
     - VDDD logic
     - status word, one bit per step
   * - DONE
     - output
     - VDDD logic
     - high when the sequence has ended and STATUS is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 0.40
     -
     - V
   * - Load current
     - 0
     -
     - 20
     - mA
   * - Output capacitor (ESR 10 mΩ, ESL 0.5 nH)
     - 0.47
     -
     - 1
     - µF
   * - Junction temperature
     - −40
     -
     - 105
     - °C
   * - CLK frequency
     -
     - 1
     -
     - MHz

Note that VIN above 3.0 V exceeds the kit's safe operating area of the hv
devices (3.0 V on VDS, VGS and VGD), which the specified 3.6 V makes
unavoidable. The hv devices that span VIN are listed in the design review.

Corners
-------

Every figure is judged at three corners of process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VIN
     - VDDD
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 1.2 V
     - 27 °C
   * - ss_cold
     - slow
     - worst case
     - 3.0 V
     - 1.08 V
     - −40 °C
   * - ff_hot
     - fast
     - best case
     - 3.6 V
     - 1.32 V
     - 105 °C

Mismatch runs use 20 samples with fixed seeds. The output error rows also run
each corner at −40, 27 and 105 °C.

Test mode
---------

A tester holds VREF at 0.40 V, VWLO at 1.17 V and VWHI at 1.23 V, clocks CLK
at 1 MHz and pulses START. weldo_seq then steps through seven steps. In each
step it sets the load and the short, waits a fixed number of CLK cycles, and
latches into one bit of STATUS whether the flags read as the table requires.
WIN_LO_OK is high when VOUT is above VWLO, WIN_HI_OK is high when VOUT is
below VWHI, and ILIM_OK is high while the current limit acts. The flags pass
two-flop synchronizers, so they may change at any time.

.. list-table::
   :header-rows: 1

   * - Step
     - LOAD[3:0]
     - Load
     - SHORT
     - TEST_EN
     - Cycles
     - Bit set when
   * - 0
     - 0001
     - 5 mA
     - off
     - low
     - 40
     - all three flags low
   * - 1
     - 0000
     - 0 mA
     - off
     - high
     - 40
     - WIN_LO_OK and WIN_HI_OK high, ILIM_OK low
   * - 2
     - 0001
     - 5 mA
     - off
     - high
     - 40
     - WIN_LO_OK and WIN_HI_OK high, ILIM_OK low
   * - 3
     - 0011
     - 10 mA
     - off
     - high
     - 40
     - WIN_LO_OK and WIN_HI_OK high, ILIM_OK low
   * - 4
     - 1111
     - 20 mA
     - off
     - high
     - 40
     - WIN_LO_OK and WIN_HI_OK high, ILIM_OK low
   * - 5
     - 0000
     - short
     - on
     - high
     - 40
     - ILIM_OK high and WIN_LO_OK low
   * - 6
     - 0001
     - 5 mA
     - off
     - high
     - 100
     - WIN_LO_OK and WIN_HI_OK high, ILIM_OK low

The part is accepted when STATUS reads 1111111 with DONE high. Step 0 loads
VOUT with 5 mA while the flags are disabled, so that the power-up overshoot
is gone before step 1, and requires every flag low, so that a flag stuck high
behind its gate fails the part. Step 6 switches LOAD0 on as the short is
released, because the follower cannot sink current, and its 100 µs dwell
covers the recovery.

Every flag is fail-safe. A disabled, unpowered or broken detector reads low,
so a dead comparator cannot pass a part. A WIN_HI_OK comparator stuck high is
not caught by the sequence, because no step drives VOUT above VWHI. A tester
that must cover it runs the sequence a second time with VREF at 0.4167 V
(VOUT at 1.25 V), which a good part rejects.

.. list-table:: Sequencer registers
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Description
   * - STATUS
     - 7
     - 0
     - bit n holds the verdict of step n, cleared by START
   * - DONE
     - 1
     - 0
     - set after step 6, cleared by START
   * - LOAD, SHORT, TEST_EN
     - 6
     - 0
     - registered switch drives, so the analog switches see no decode
       glitches

Output trim
-----------

TRIM[4:0] is a two's-complement code c from −16 to +15 at VDDD levels. The
decoder and the switch drivers of weldo_divider run from VOUT, so the TRIM
pins reach only gates and pull-downs, and an open pin or an absent VDDD
reads 0. Code c connects tap TP(15 − c) of the rppd string to VFB, so
positive codes lower the tap and raise VOUT, each step by about 0.22 % of
VOUT (2.6 mV at 1.20 V). The tree's switches carry only the amplifier's gate
current, and the string carries its 10 µA whatever the code.

.. list-table:: The divider alone at tt without mismatch, VOUT forced to 1.20 V
   :header-rows: 1

   * - Code
     - TRIM[4:0]
     - Tap
     - VOUT change
   * - −16
     - 10000
     - TP31
     - −3.383 %
   * - −1
     - 11111
     - TP16
     - about −0.22 %
   * - 0
     - 00000
     - TP15
     - 0
   * - +1
     - 00001
     - TP14
     - about +0.22 %
   * - +15
     - 01111
     - TP0
     - +3.396 %

Every step of that sweep lies between 0.216 and 0.232 % of VOUT (design
notes, Trim DAC).

A 7.6 MΩ rhigh bleed ties TP15 to VFB, so that VFB has a path to the string
while the switches are dark, below about 0.85 V of VOUT in start-up and
after a short. In regulation the bleed pulls VFB from the chosen tap a
little towards TP15, against the tree's few kilohms, and so compresses the
range by about 0.03 % of itself: −3.383 % and +3.396 % at the end codes
against −3.384 % and +3.397 % without the bleed. At code 0 it changes
nothing.

The trim is set at 27 °C, VIN 3.3 V and a 10 mA load: the tester measures
VOUT − 3·VREF at code 0 and picks the code that brings it nearest zero. The
trim bench (benches/trim.py) does this for each mismatch sample, then holds
the code and runs VIN 3.0 and 3.6 V, load 0 and 20 mA and −40, 27 and
105 °C. The steps are in units of the nominal 2.4 mV (0.2 % of 1.20 V).

.. list-table:: Trim bench, extracted core, 20 samples (``signoff run signoff/weldo.toml`` in the CI run at commit 5e65cdf)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - trimmed_err_max_mv, mean + 3σ
     - 8.99 mV
     - 8.10 mV
     - 8.24 mV
     - ≤ 6 mV, missed
   * - trimmed_err_min_mv, mean − 3σ
     - −4.11 mV
     - −4.43 mV
     - −4.12 mV
     - ≥ −6 mV
   * - Trimmed error without mismatch, max / min
     - 5.26 / −2.58 mV
     - 6.66 / −1.35 mV
     - 6.70 / −1.06 mV
     -
   * - Model bound, max / min
     - 6.70 / −3.06 mV
     - 6.15 / −3.14 mV
     - 8.28 / −3.23 mV
     -
   * - trim_step_min, trim_step_max
     - 0.995, 1.131
     - 0.988, 1.122
     - 1.001, 1.142
     - 0.5 to 1.5
   * - trim_range_low_pct, trim_range_high_pct
     - −3.30, +3.31 %
     - −3.27, +3.27 %
     - −3.34, +3.34 %
     - ≤ −3.0, ≥ +3.0 %
   * - Codes chosen
     - 0 to +2
     - −1 to +2
     - 0 to +3
     -

After trim, one sample spreads about 8 mV over line, load and temperature:
the load regulation from 0 to 20 mA gives about 4 mV of it, and the output
rises more at the hot, light-load end than it falls at full load. The step's
quantisation moves the whole spread by up to half a step. The trimmed error
above 3·VREF misses its 6 mV aim by 2.1 to 3.0 mV; the design notes
(Failures and fixes, Trimmed error above 6 mV) record the three attempts, and
the row stays open on signoff/pending with that figure.

The model (model/weldo.py, model bench) bounds the trimmed error by half a
nominal step, the drift from 27 °C to −40 or 105 °C at 10 mA and 3.3 V, the
line term over 0.3 V and the load term from 10 mA to 0 or 20 mA, without
mismatch (model bench, the same run as the electrical characteristics).
Against the trim bench's runs without mismatch, its high bound lies 1.44 mV
above at tt, 0.51 mV below at ss_cold and 1.58 mV above at ff_hot, and its
low bound 0.5 to 2.2 mV lower. The model takes half a nominal step at the
trim point where a run keeps its own residual, up to half of the 2.6 mV
drawn step either way, and it adds every term at its worst sign as if they
met at one point, where the bench reads twelve points of one circuit.
Neither carries mismatch, which adds 2.1 to 2.5 mV at 3σ in the trim bench.

At the end codes the regulator keeps its locked rows (``make trim_ends``,
commit 7289c7c; design notes, Trim end codes): the phase margin is at
least 57.7° (ss_cold, 0.47 µF, 20 mA, code −16) against 59.5° untrimmed,
PSR at 100 kHz at least 59.85 dB at 1 mA and 58.00 dB at 20 mA (ff_hot,
code +15), and a start-up with VREF scaled for 1.20 V peaks at 1.201 V and
settles within 1.56 mV. With VDDD at 0 V the code reads 00000 and the
start-up peaks at 1.201 V and settles within 1.59 mV at every corner, in CI.
The status sequence at tt accepts 1.20 V and rejects 1.15 and 1.25 V at
both end codes.

Electrical characteristics
--------------------------

Every figure below was made by ``signoff run signoff/weldo.toml`` inside
``.ci/run``, in a fresh clone of the project at commit 5e65cdf with an empty
HOME, and is the
worst over the corners that the row runs at. The clean-clone CI run at
commit d0139f0, with EN in, meets every row of the table except
trimmed_err_high (8.78 mV at ff_hot, out of reach as before) and the
stretch aim psr_20ma_stretch (58.43 dB at ff_hot, as before); its figures
are in the README, and among them the quiescent current reads 98.28 µA at
tt, with EN high, where the table gives 96.06 µA. "Extracted core" means that
weldo_bias, weldo_ea, weldo_divider and weldo_pass are simulated from their drawn layout,
extracted with capacitance (weldo_pass with its parallel fingers merged into nine instances
since commit 29fb016; design notes, Pass fingers merged), and the other blocks from their schematics with
estimated wire loads (signoff's own table calls this "on the schematic",
because four blocks have no layout). "Model" means model/weldo.py fed by block runs of
the extracted core at the same corner. Noise figures come from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Figure
     - Where
     - Source
   * - output_error_high
     - VOUT − 1.20 V, mean + 3σ of 20 samples, VIN 3.0 and 3.6 V, 0 and
       20 mA, −40, 27 and 105 °C
     - ≤ 30 mV
     - 7.86 mV
     - ss_cold, 105 °C
     - extracted core
   * - output_error_low
     - as above, mean − 3σ
     - ≥ −30 mV
     - −11.43 mV
     - ff_hot, −40 °C
     - extracted core
   * - output_error_high_stretch, output_error_low_stretch
     - as above
     - ±15 mV (stretch)
     - 7.86, −11.43 mV
     - ss_cold, ff_hot
     - extracted core
   * - load_regulation
     - VOUT change from 0 to 20 mA, VIN 3.0 V
     - ≤ 15 mV
     - 5.45 mV
     - ff_hot
     - extracted core
   * - psr_1ma
     - 100 kHz, 1 mA, 1 µF
     - ≥ 45 dB
     - 60.13 dB
     - ff_hot
     - extracted core
   * - psr_20ma
     - 100 kHz, 20 mA, 1 µF
     - ≥ 45 dB
     - 58.43 dB
     - ff_hot
     - extracted core
   * - psr_1ma_stretch, psr_20ma_stretch
     - as above
     - ≥ 60 dB (stretch)
     - 60.13, 58.43 dB (20 mA misses)
     - ff_hot
     - extracted core
   * - undershoot
     - load step 0.1 to 20 mA in 1 µs, 1 µF
     - ≤ 80 mV
     - 5.85 mV
     - ff_hot
     - extracted core
   * - short_circuit
     - VOUT shorted outside the IP
     - 30 to 60 mA
     - 36.54 to 43.19 mA
     - ss_cold, ff_hot
     - extracted core
   * - short_circuit_3sigma
     - as above, mean ± 3σ of 20 samples
     - 30 to 60 mA
     - 35.53 to 44.79 mA
     - ss_cold, ff_hot
     - extracted core
   * - ilim_stable
     - peak-to-peak short-circuit current over its mean, settled
     - ≤ 10 %
     - 0.00002 %
     - tt
     - extracted core
   * - status_accepts_1v20
     - status word with VREF set for VOUT = 1.20 V, sequencer through
       d_cosim
     - accepted
     - accepted
     - every corner
     - extracted core and RTL
   * - status_rejects_1v15, status_rejects_1v25
     - as above, VOUT = 1.15 and 1.25 V
     - rejected
     - rejected
     - every corner
     - extracted core and RTL
   * - quiescent
     - VIN current at the regulating operating point, no load, test block
       off
     - ≤ 120 µA
     - 96.06 µA
     - tt
     - extracted core
   * - phase_margin
     - loop opened at the divider, 0.47 and 1 µF, 0, 1, 5 and 20 mA
     - ≥ 45°
     - 59.5°
     - tt, 0.47 µF, 20 mA
     - extracted core
   * - startup_overshoot
     - 10 µs VIN ramp, 0.47 and 1 µF
     - ≤ 1.30 V
     - 1.201 V
     - ff_hot, 0.47 µF
     - extracted core
   * - startup_settles
     - VOUT error 1 ms after the ramp
     - ≤ 30 mV
     - 1.59 mV
     - ff_hot, 0.47 µF
     - extracted core
   * - bias_startup
     - bias current within 10 % of its final value
     - ≤ 20 µs
     - 16.8 µs
     - ff_hot
     - extracted core
   * - function_typical
     - largest VOUT deviation, load toggling 2 to 18 mA at 1 MHz, ripple
       on VIN
     - ≤ 30 mV
     - 5.04 mV
     - tt
     - extracted core
   * - function
     - as above, every corner
     - ≤ 30 mV
     - 5.04 mV
     - tt
     - extracted core
   * - model_psr_agreement
     - model PSR at 100 kHz against the transistors, larger difference at
       1 and 20 mA
     - ≤ 3 dB
     - 0.098 dB
     - ff_hot
     - model and extracted core
   * - hard_short_peak
     - highest VIN current, averaged over 50 ns, after a 10 mΩ short of
       VOUT outside the IP, 0 and 20 mA, 0.47 and 1 µF
     - ≤ 150 mA
     - 107.5 mA
     - ss_cold, 0.47 µF, 20 mA
     - extracted core
   * - hard_short_excess
     - time that average stays above 60 mA
     - ≤ 0.5 µs
     - 0.341 µs
     - ss_cold, 0.47 µF, 20 mA
     - extracted core
   * - fast_threshold_ratio
     - fast path's threshold over the settled limit of the same sample,
       mean ± 3σ of 20 samples
     - 1.05 to 1.16
     - 1.063 to 1.145
     - ss_cold, ff_hot
     - extracted core
   * - logic_bench
     - failed checks of the sequencer's self-checking testbench
     - 0
     - 0
     - RTL
     - Icarus
   * - logic_reset
     - unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
   * - flow_routed
     - routing violations of weldo_seq
     - 0
     - 0
     - routed layout
     - OpenROAD
   * - flow_setup
     - worst setup slack at 1 MHz, slow and fast, 5 % derate
     - ≥ 0 ns
     - 748.6 ns
     - slow
     - OpenROAD
   * - flow_hold
     - worst hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.115 ns
     - fast
     - OpenROAD
   * - trimmed_err_high
     - VOUT − 3·VREF after a trim at 27 °C, 3.3 V and 10 mA, mean + 3σ of
       20 samples, VIN 3.0 and 3.6 V, 0 and 20 mA, −40, 27 and 105 °C
     - ≤ 6 mV (project's)
     - 8.99 mV, missed, out of reach
     - tt
     - extracted core
   * - trimmed_err_low
     - as above, mean − 3σ
     - ≥ −6 mV (project's)
     - −4.43 mV
     - ss_cold
     - extracted core
   * - trim_step_min, trim_step_max
     - the 31 trim steps at 27 °C, 3.3 V and 10 mA, in steps of 2.4 mV
     - 0.5 to 1.5 (project's)
     - 0.988, 1.142
     - ss_cold, ff_hot
     - extracted core
   * - trim_range_low, trim_range_high
     - VOUT at codes −16 and +15 against code 00000
     - ≤ −3.0 %, ≥ +3.0 % (project's)
     - −3.27, +3.27 %
     - ss_cold
     - extracted core
   * - startup_overshoot_vddd_absent, startup_settles_vddd_absent
     - start-up with VDDD at 0 V and TRIM driven to −16, 0.47 and 1 µF
     - ≤ 1.30 V, ≤ 30 mV (project's)
     - 1.201 V, 1.59 mV
     - ff_hot, 0.47 µF
     - extracted core

The drawn blocks are judged alone by their own configurations in the same
run, after extraction, with 20 mismatch samples at every corner. The
amplifier's offset bench closes weldo_ea around the drawn pass device and
feeds it from the drawn weldo_bias.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Figure
   * - signoff/weldo_ea.toml
     - ea_offset, input offset, mean ± 3σ
     - ±3.3 mV
     - −2.22 / +0.68 mV (ss_cold), −2.19 / +0.62 mV (tt), −1.80 / +1.03 mV
       (ff_hot); with 100 samples, before the bias's shield routing,
       −2.39 / +1.52 mV
   * - signoff/weldo_ea.toml
     - ea_area, bounding box of weldo_ea
     - ≤ 15,000 µm²
     - 11,224 µm²
   * - signoff/weldo_divider.toml
     - divider_ratio, ratio error at code 00000, mean ± 3σ
     - ±0.17 %
     - −0.061 / +0.069 % (tt), −0.060 / +0.070 % (ss_cold), −0.067 /
       +0.063 % (ff_hot)
   * - signoff/weldo_pass.toml
     - pass_ratio_error_pct, 100·(I_pass/(150·I_sense) − 1) at 40 mA with
       VOUT at 0 V and both drains at VIN, mean ± 3σ
     - ±8 %
     - −3.80 % (ss_cold)

Start-up and hard short
-----------------------

With a load the charge current left for COUT is the limit less the load, so
a start-up into 60 Ω (20 mA) with 1 µF reaches 1.17 V 48.8 µs after the
start of the 10 µs VIN ramp at tt, 54.9 µs at ss_cold and 43.0 µs at ff_hot
(``signoff sim signoff/weldo.toml startup --at rload=60 --at cout=1u``).

In a 10 mΩ short of VOUT the self-powered first stage loses its supply, and
stage 2 drives VG towards full scale. The fast path in weldo_ilim pulls VG
down as soon as the sense current passes 1.1 times the limit, and the limit
loop takes over within a few microseconds. The table gives the hard_short
bench's figures and the fast path's threshold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - short_supply_peak_ma, 20 mA
     - 89.4 mA
     - 108.1 mA
     - 77.9 mA
     - ≤ 150 mA
   * - short_supply_peak_ma, no load
     - 50.9 mA
     - 47.1 mA
     - 58.1 mA
     - ≤ 150 mA
   * - short_excess_us, 20 mA
     - 0.249 µs
     - 0.339 µs
     - 0.194 µs
     - ≤ 0.5 µs
   * - short_excess_us, no load
     - 0
     - 0
     - 0
     - ≤ 0.5 µs
   * - fast_threshold_ratio, mean ± 3σ
     - 1.070 to 1.142
     - 1.069 to 1.140
     - 1.072 to 1.144
     - 1.05 to 1.16

The hard-short figures are the worse of 0.47 and 1 µF from the whole run
``signoff run signoff/weldo.toml`` at commit 41f54c7, with weldo_ea,
weldo_divider and weldo_pass extracted. Before the fast path the same short
drew 1063 mA and stayed above 60 mA for 1.72 µs at tt.

A load edge of 2 ns from 0 or 0.1 mA to 20 mA, as a processor core draws,
lets VOUT dip by at most 9.42 mV with the capacitor on the VOUT pad, so that
its 0.5 nH is the only inductance between them (edge_undershoot, at most
20 mV, every corner with 0.47 and 1 µF). Inductance between VOUT and the
capacitor (bond wire, package, trace) adds to the dip. The dip falls within
a nanosecond of the edge, where the capacitor's 0.5 nH rings with VOUT's few
picofarads, so it is the same with both capacitors. The edge also lifts
FAST, the fast path's comparator output, because the sense drain lags the
pass current; its peak is 0.34 V at tt, 0.04 V at ss_cold and 0.17 V at
ff_hot with 0.47 µF from 0 mA, and under 3 mV with 1 µF, so the pull-down
stays off. The figures come from the CI run at commit d0139f0.

Enable and modes
----------------

EN is driven by the always-on domain at VRET levels and is pulled down
inside, so an open EN reads low. With EN low the main regulator switches its
bias off and holds its pass gate at VSS; VOUT falls to 0 V through its load,
and weldo_ret holds the retention domain. EN high starts the bias, and the
pass gate is released once the bias has reached about half its value.

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - Main regulator
     - Retention regulator
   * - Run
     - high
     - VOUT at 1.20 V, 0 to 20 mA
     - VRET at 1.20 V, 0 to 1 mA
   * - Retention
     - low or open
     - off, VOUT falls to 0 V, under 1 µA from VIN
     - VRET at 1.20 V, 0 to 1 mA

An EN start charges a discharged COUT at full VIN, so it meets the
hard-short targets, and the current limit and its fast path bound it. The
rows run both regulators on one board, sharing VIN through 0.2 Ω and VREF
through 1 kΩ, with weldo_ret at 100 pF and 100 µA and weldo at 0.1 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - en_off_current, VIN current with EN low
     - 0.0036 µA
     - 0.0026 µA
     - 0.048 µA
     - ≤ 1 µA at tt
   * - en_start_peak, averaged over 50 ns
     - 51.2 mA
     - 46.3 mA
     - 59.8 mA
     - ≤ 150 mA
   * - en_start_excess, above 60 mA
     - 0
     - 0
     - 0
     - ≤ 0.5 µs
   * - en_start_overshoot, peak VOUT
     - 1.200 V
     - 1.200 V
     - 1.201 V
     - ≤ 1.30 V
   * - en_start_settles, 130 µs after EN
     - 0.72 mV
     - 0.81 mV
     - 0.87 mV
     - ≤ 30 mV
   * - ret_disturb_mv, largest move of VRET
     - 0.65 mV
     - 1.29 mV
     - 0.91 mV
     - ≤ 20 mV

The figures are the worse of 0.47 and 1 µF from the whole run ``signoff run
signoff/weldo.toml`` in the clean-clone CI run at commit d0139f0.
en_off_current is judged at tt; the bench prints it at every corner.
ret_disturb_mv is the largest move of VRET while weldo is enabled, stepped
from 0.1 to 20 mA in 100 ns and back, shorted through 10 mΩ for 30 µs and
disabled.

Characteristics without a limit
-------------------------------

These come from the model bench (``signoff sim signoff/weldo.toml model
--corner CORNER``), from block runs of the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output noise, 10 Hz to 100 kHz, 1 / 20 mA
     - 43.1 / 44.2 µV
     - 38.8 / 40.3 µV
     - 48.0 / 49.2 µV
     - model, from .noise
   * - DC loop gain, 1 / 20 mA
     - 36.8 / 38.6 dB
     - 37.1 / 38.2 dB
     - 35.1 / 37.4 dB
     - model
   * - Amplifier gain VFB to VG, 1 / 20 mA
     - 47.8 / 49.6 dB
     - 48.1 / 49.2 dB
     - 46.2 / 48.5 dB
     - model
   * - Pass device gm, 1 / 20 mA
     - 22.1 / 147 mS
     - 25.0 / 158 mS
     - 19.1 / 132 mS
     - model
   * - Coupling VIN to VG at 100 kHz, 1 / 20 mA
     - 0.032 / 0.042
     - 0.026 / 0.034
     - 0.052 / 0.067
     - model
   * - Input offset σ of stage 1
     - 0.43 mV
     - 0.44 mV
     - 0.41 mV
     - model

The noise bench (``make noise``) gives 42.8 / 43.8 µV at tt, 38.6 / 39.9 µV
at ss_cold and 47.6 / 48.6 µV at ff_hot from ``.noise`` on the whole
regulator, within 1 % of the model. The input pair gives most of it, then the
divider, the bias and the mirror, almost all of the pair's and mirror's
share as flicker noise.

Retention regulator
-------------------

weldo_ret keeps a microcontroller's retention domain at 1.20 V beside weldo.
It shares VIN, VSS and the VREF pin with weldo, holds VRET at three times
VREF for loads from 0 to 1 mA, and needs no capacitor outside the IP: the
retention domain brings 100 pF to 1 nF of its own, and weldo_ret holds
7.7 pF of MIM (5,131 µm² at the kit's typical 1.5 fF/µm²). It draws
2.53 µA from VIN at no load and tt, its own bias included.

The pass device is a 400 µm hv NMOS follower. The amplifier's first stage,
an lv PMOS pair with a tail from VRET, compares VRET/3 with VREF, and its hv
NMOS loads are copied onto VG, one side directly and the other through an hv
PMOS mirror from VIN, so that VG, with 1 pF and the pass gate, is the loop's
integrating node. At no load the follower's output pole with 1 nF sits near
6 to 9 kHz, and a loop that crosses below it cannot answer a 1 µs load step
(design review, DR-24). Two capacitive twins therefore add a proportional
path. A dip of VRET draws charge through CUP from the source of a
common-gate device, a rise pushes charge through CDN into a diode, and
10:1 copies of both move Y, which reaches VG through CC (6 pF) and rests near
VRET through 4 MΩ. The twins' rest currents, 0.44 µA a copy, flow between
VIN, VSS and VRET and never into VG. A beta multiplier at 42 nA a branch,
with a start-up that carries no current once the core runs, feeds the
amplifier and the twins. In start-up a kick of 160 nA drives VG until the
pair steers part of its tail to the VREF side, and a standing 20 nA, which a
live stage 1 cancels, keeps VG rising while VRET is too low for stage 1.

::

    VIN ──┬────────────────┬─────────────────────────┬──────────────────┐
          │                │                         │                  │
    weldo_ret_bias    weldo_ret_ea stage 2     weldo_ret_boost     weldo_ret_pass
    beta multiplier   hv mirrors, kick ──► VG ◄── CC ── Y ◄── twins   hv NMOS follower
    and start-up           ▲                              ▲ CUP, CDN   │
          │ IB_*           │                              │            ▼
    VREF ─────────► lv PMOS pair (runs from VRET) ◄─ VFB ◄─ weldo_ret_divider ◄─ VRET ─► domain, 100 pF to 1 nF

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Description
   * - VIN
     - supply
     - 3.0 to 3.6 V
     - shared with weldo
   * - VSS
     - ground
     - 0 V
     - shared with weldo
   * - VRET
     - output
     - 1.20 V, 0 to 1 mA
     - retention supply, with the domain's own 100 pF to 1 nF
   * - VREF
     - input
     - 0.40 V
     - weldo's reference pin, sets VRET = 3·VREF, pulled down inside by
       about 6 nA more

The rows below are the project's own, in signoff/weldo_ret.toml, and every
figure was made by ``signoff run signoff/weldo_ret.toml`` inside ``.ci/run``
in a fresh clone of commit cb0760f with an empty HOME, from the schematics
of weldo_ret's blocks, none of which is drawn yet. That configuration ends in
SIGNOFF PASS. Each column is the worst over the runs at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ret_error_high, ret_error_low
     - VRET − 3·VREF, mean ± 3σ of 20 samples, VIN 3.0 and 3.6 V, 0 and
       1 mA, −40, 27 and 105 °C
     - ±30 mV
     - +18.43, −18.81 mV
     - +19.42, −18.27 mV
     - +16.82, −19.72 mV
   * - ret_undershoot_mv
     - 10 µA to 1 mA in 1 µs, 100 pF and 1 nF
     - ≤ 100 mV
     - 52.73 mV
     - 50.53 mV
     - 61.09 mV
   * - ret_overshoot_mv
     - 1 mA to 10 µA in 1 µs, 100 pF and 1 nF
     - ≤ 100 mV
     - 61.48 mV
     - 59.62 mV
     - 64.31 mV
   * - ret_phase_margin
     - 0, 0.1 and 1 mA, 100 pF and 1 nF, with the twins in the loop
     - ≥ 45°
     - 54.1°
     - 51.0°
     - 50.0°
   * - ret_startup_peak
     - 10 µs VIN ramp, no load, 100 pF and 1 nF, printed only when VRET is
       within 30 mV of 3·VREF from 100 µs on
     - ≤ 1.30 V
     - 1.228 V
     - 1.216 V
     - 1.250 V
   * - ret_iq_ua
     - VIN current at no load, 300 to 400 µs after the ramp
     - ≤ 5 µA (tt)
     - 2.53 µA
     - 1.54 µA (no limit)
     - 4.76 µA (no limit)
   * - ret_function_typical
     - largest move from 3·VREF, 1 mA wake-ups of 20 µs every 50 µs with
       1 µs edges, 470 pF, 0.1 V at 100 kHz on VIN
     - ≤ 100 mV (tt)
     - 58.25 mV
     - not run
     - not run

The quiescent current rises to 4.76 µA at ff_hot, where the bias runs at
94 nA a branch against 42 nA at tt (its PTAT voltage over rhigh, which falls
with temperature) and every copy follows, and the divider's rhigh draws more
too. The planted fault ret_cc_to_vret, which returns CC to VRET, is
caught by ret_undershoot_mv.

.. figure:: plots/ret_load_step.png

   weldo_ret's load step from 10 µA to 1 mA in 1 µs and back, 100 pF and
   1 nF, tt (``make plots``, at commit d612751, the circuit of the CI run
   above). The twins hold VRET within the first microsecond; it then stays
   some 50 mV off for about 15 µs while Y settles through RY and the
   amplifier integrates, and is back within 2 mV some 70 µs after each
   edge.


Typical characteristics
-----------------------

The plots are made by ``make plots`` (doc/datasheet_plots.py) at tt, with
weldo_ea, weldo_divider, weldo_pass and weldo_bias extracted and EN in; the
committed pictures come from that run on the tree of commit 62a6e22. Each plot names
its corner and the drawn blocks in its title.

.. figure:: plots/psr.png

   Supply rejection from the model from 10 Hz to 10 MHz, with the
   transistor runs of the psr bench as circles.

.. figure:: plots/noise.png

   Output noise density from ``.noise``, shaped by the model's loop.

.. figure:: plots/load_step.png

   Load step from 0.1 to 20 mA in 1 µs with 1 µF.

.. figure:: plots/startup.png

   Start-up from a 10 µs VIN ramp with 0.47 and 1 µF.

.. figure:: plots/en_start.png

   EN start into a discharged COUT with 0.47 and 1 µF, beside weldo_ret
   holding VRET on the same VIN and VREF.

.. figure:: plots/short_recovery.png

   Current limit with VOUT shorted outside the IP, and the test short with
   its recovery.

.. figure:: plots/status.png

   The whole test sequence through the sequencer, with VREF set for 1.20 V.

The PSR curves below run the psr_sweep bench at every corner with 1 and
20 mA and 0.47 and 1 µF (``make psr_curves``, on the tree of commit
f04761e, with EN in). Between 1 and 5 MHz at 20 mA the rejection falls
to 31.2 dB with 0.47 µF and 38.0 dB with 1 µF at ss_cold, where the pass
gate's buffer peaks; the repair of that peak is open (``signoff/pending``,
psr_broadband).

.. include:: psr_curves.rst

Model
-----

model/weldo.py states the regulator's small-signal equations. The pass
device is a follower, so its source node gives

.. math::

   \frac{v_{out}}{v_{in}} = \frac{g_{ds} + g_m \alpha_{VG}}{g_s + Y_{out}}
   \cdot \frac{1}{1 + T}, \qquad T = \frac{g_m \beta A}{g_s + Y_{out}},

where g_s = gm + gmb + gds, α_VG is the coupling from VIN to VG with the loop
open, A the amplifier's gain from VFB to VG, β the divider's transfer and
Y_out the output capacitor part. The output capacitor's pole g_s/C is the
loop's dominant pole. Every parameter comes from block runs at the corner
(model/open_loop.sp and model/pass.sp). The model also bounds the output
error from the operating point's systematic error, stage 1's offset and the
divider's mismatch from the kit's matching coefficients, and the line and
load terms. After trim it bounds the error by half a step, the drift over
temperature at the trim condition (model/drift.sp, an operating point at
10 mA and 3.3 V at −40, 27 and 105 °C), and the line and load terms taken
from the trim condition (Output trim).

Sequencer
---------

weldo_seq is synthesised from rtl/weldo_seq.sv and placed and routed by the
kit's stock OpenROAD flow (``make flow``) with the slow (1.08 V, 125 °C) and
fast (1.32 V, −40 °C) libraries. It holds 212 standard cells (33 flip-flops)
on 3,270 µm² in a 133.5 µm square.

Layout
------

weldo_bias, weldo_ea, weldo_divider and weldo_pass are drawn by Magic Tcl
scripts with the kit's device generators (``make layout``), on a small shared
file of drawing primitives (layout/primitives.tcl), and pass DRC and LVS in
their own configurations. One make step adds the resistor marker layers that
Magic leaves out. In weldo_ea the input pair is one row of four 8-finger
quarters in ABBA order with dummies at the ends, the mirror is interdigitated
ABBA, and the long resistors are folded beside the devices they serve: XRG
(20 segments) under the mirror, XRL (6 segments) beside stage 2 and XRF
(10 segments) between the buffer's bias devices, with the filter capacitor
over them. In weldo_bias the multiplier's 8:1 pair and the output sinks form
one common-centroid array, XRB has a dummy segment at each end, and the
nets that follow VIN run behind a VIN shield track, apart from NB, NC and
the IB_DRV filter node. In
weldo_divider the three arm units, each two 4 µm by 300 µm rppd pieces, lie
in one row with a dummy at each end (dummy, RU2A, RL1A, RU1B, RU1A, RL1B,
RU2B, dummy), so the lower unit's pair shares the centroid of the upper
four. Beside the row the 45 step units stand in one column with a dummy at
each end, then the switch tree in five columns, one for each TRIM bit, with
the decoder's inverters and pull-downs under the top edge, and the bleed's
rhigh segments under the feed-forward capacitor. Every N+
area outside an n-well lies within 10.9 µm of a substrate tie (2.32 µm in
weldo_ea, 2.44 µm in weldo_bias, 10.9 µm in weldo_pass).

weldo_pass is one row of the 15 pass devices of ten 20 µm fingers, with the
sense finger between the seventh and the eighth, two dummy fingers at each
end and the three clamp devices beside. Substrate tie rows run above and
below the row. Magic extracts each finger as a device of its own, so the
whole-circuit benches simulate 150 pass fingers, each with its own mismatch.
The drain and source strips carry Metal2 and Metal3, and the VIN and VOUT
buses are 12 µm wide from Metal3 up and leave on TopMetal2 and TopMetal1.
They are sized for the 150 mA peak of a hard short with the current
densities of the SG13G2 Process Specification (section 2.15, maximum current
densities at 105 °C): 2 mA/µm on Metal2 to Metal5, 15 mA/µm on TopMetal1
and 16 mA/µm on TopMetal2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - weldo_bias
     - 13,474 µm²
   * - weldo_ea
     - 11,224 µm² (102.6 µm by 110 µm)
   * - weldo_divider
     - 24,917 µm²
   * - weldo_pass
     - 8,560 µm² (176 µm by 48.6 µm)

.. figure:: plots/weldo_bias_layout.png

   weldo_bias.

.. figure:: plots/weldo_ea_layout.png

   weldo_ea.

.. figure:: plots/weldo_divider_layout.png

   weldo_divider.

.. figure:: plots/weldo_pass_layout.png

   weldo_pass.
