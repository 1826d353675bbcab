weldo
=====

1.2 V, 20 mA core-supply regulator with production test mode, IHP SG13G2

Description
-----------

weldo is a linear regulator for the core supply of a microcontroller. It runs
from 3.0 to 3.6 V at VIN and holds VOUT at three times the 0.40 V reference at
VREF, within ±30 mV of 1.20 V before trim, over line, load from 0 to 20 mA,
−40 to 105 °C and mismatch. It is stable with an external ceramic capacitor
of 0.47 to 1 µF and draws 91 µA with the test block off.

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
     - three equal 40 kΩ rppd units with end dummies, feed-forward capacitor
       across the upper arm
     - VOUT
     - 10 µA
   * - weldo_pass
     - 3 mm hv NMOS follower at L = 0.6 µm, 1:150 sense finger, VG − VOUT
       clamp
     - VIN
     - load
   * - weldo_ilim
     - sense cascode, limit amplifier against VREF, IBUF share of the sense
       current, ILIM_HV flag
     - VIN
     - 5 µA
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
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer, flag outputs and switch drivers, never tied to VOUT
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
