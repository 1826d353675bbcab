Design notes
============

These notes record the measurements that set the first-cut sizes and every
design failure met on the way, with its cause and fix. ``signoff sim`` runs
are made from the project root. The figures under Failures and fixes come from
block runs made while designing, with ad hoc decks around one or two blocks at
tt or ss_cold that are not kept in the project, except where a command is
named. They explain each change and are not sign-off figures.

Pass device headroom
--------------------

The pass device is 15 hv NMOS devices of ten 20 um fingers at L = 0.6 um
(3 mm in all). With VOUT at 1.20 V and the body at VSS, its gate needs:

.. list-table::
   :header-rows: 1

   * - Corner
     - VG at 25 uA
     - VG at 1 mA
     - VG at 20 mA
     - VG at 40 mA
     - VIN - VG at 20 mA
   * - ss_cold (3.0 V)
     - 2.074 V
     - 2.181 V
     - 2.403 V
     - 2.505 V
     - 0.597 V

Command: ``signoff sim signoff/weldo.toml pass_gate --corner ss_cold``.
The plan assumed about 2.7 V and 0.3 V of headroom. The measured 0.6 V leaves
room for the single buffer pull-up and for the cascoded stage 2 source, whose
output N2 reaches 1.8 V at 3.0 V.

Loop poles
----------

``signoff sim signoff/weldo.toml loop_gain --corner ss_cold`` prints the
3 dB point of each stage with the loop closed at DC. With the redesigned
amplifier, the drawn cells extracted and every corner, 0.47 and 1 uF and 0 to
20 mA (the CI run), n1 lies at 9.8 to 11.9 MHz, N2 at 17.9 to 25.2 MHz and VG
at 12.7 to 25.2 MHz, against a crossover of at most 3.0 MHz and a phase
margin of 67.2 to 91.4 degrees. Before the redesign n1 lay at 11.7 to
12.6 MHz with a crossover of 3.25 MHz and 70.8 degrees at worst. XRG holds
stage 1's gain to 24 to 28 dB, so the larger pair and mirror do not raise the
crossover. The divider's feed-forward capacitor (0.38 pF) stays as it was;
scaled with the larger pair's gate load it lifted the divider's gain above
its pole and cost margin.

Bias
----

weldo_bias is a beta multiplier of hv devices on 200 um of rppd, 8:1 in weak
inversion, with about 2 uA a branch at tt (1.58 uA at ss_cold, 2.85 uA at
ff_hot). Both its mirrors are cascoded. Each cascode gate sits one rhigh
resistor (0.5 um by 100 um) away from the diode node of its branch, so the
branch current itself sets the cascode bias and no bias branch is added. The
drop is 0.55 to 0.7 V over the corners, because the falling resistance of
rhigh offsets the rising current. Every output is a copy of the NMOS pair, an
8 um by 4 um device under a 16 um by 8 um cascode, except IB_EA, whose drain
follows VOUT and whose cascode is 4 um by 1 um. The VREF pull-down is not
cascoded, because VREF does not move with VIN.

The IB_DRV sink's bottom gate is fed from NB through 1 Mohm of rhigh with
2.4 pF of MIM to VSS. The start-up kicks this filter as well as the core.

The table gives the change of each output current from VIN = 3.0 to 3.6 V.
The IB_DRV figure is bias_line_pct_per_v of
``signoff sim signoff/weldo.toml psr --corner CORNER``. The range over all
five outputs comes from a block run of weldo_bias with each output loaded by
a copy of its consumer's input device.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB_DRV, first cut
     - IB_DRV
     - All outputs, first cut
     - All outputs
   * - tt
     - 8.1 %/V
     - 0.012 %/V
     - 3.5 to 8.1 %/V
     - 0.005 to 0.033 %/V
   * - ss_cold
     - 10.1 %/V
     - 0.016 %/V
     - 4.2 to 10.1 %/V
     - 0.006 to 0.023 %/V
   * - ff_hot
     - 6.5 %/V
     - 0.011 %/V
     - 2.8 to 6.5 %/V
     - 0.005 to 0.048 %/V

Supply rejection
----------------

``signoff sim signoff/weldo.toml psr --corner CORNER`` before and after the
cascoded bias, with weldo_ea unchanged:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, first cut
     - tt
     - ss_cold, first cut
     - ss_cold
     - ff_hot, first cut
     - ff_hot
   * - psr_1ma_db (100 kHz)
     - 56.7
     - 70.0
     - 52.7
     - 69.3
     - 57.6
     - 68.4
   * - psr_20ma_db (100 kHz)
     - 54.6
     - 66.8
     - 48.0
     - 62.5
     - 55.8
     - 65.6
   * - psr_1khz_db (20 mA)
     - 54.9
     - 71.5
     - 48.3
     - 66.3
     - 56.0
     - 71.9
   * - psr_1mhz_db (20 mA)
     - 47.5
     - 56.0
     - 41.4
     - 49.7
     - 49.8
     - 59.2
   * - alpha_n2
     - 0.025
     - 0.022
     - 0.028
     - 0.023
     - 0.024
     - 0.022
   * - alpha_vg
     - 0.019
     - 0.018
     - 0.023
     - 0.019
     - 0.019
     - 0.018

alpha_n2 and alpha_vg hardly change, because the psr bench takes them with
the loop closed. N2 and VG must move by about gds/gm of the pass device to
hold VOUT, so they no longer show the bias. ``make psr_sweep`` (20 mA,
ss_cold, 1 uF) gives, in dB:

.. list-table::
   :header-rows: 1

   * - Frequency
     - 10 Hz to 1 kHz
     - 10 kHz
     - 20 kHz
     - 50 kHz
     - 100 kHz
     - 200 kHz
     - 500 kHz
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
   * - First cut
     - 48.3
     - 48.3
     - 48.3
     - 48.2
     - 48.0
     - 47.2
     - 44.2
     - 41.4
     - 41.0
     - 52.9
     - 59.0
   * - Cascoded bias
     - 66.3
     - 65.1
     - 63.3
     - 61.6
     - 62.5
     - 62.1
     - 54.4
     - 49.7
     - 47.8
     - 51.7
     - 51.5

At 5 and 10 MHz the new bias is 1 to 8 dB worse. Every row is taken at 100 kHz.

Block runs at ss_cold, 20 mA, with ideal current sinks in place of each bias
output in turn, showed that only IB_DRV matters at 100 kHz. With all five
outputs ideal, the remaining paths (the pass device's drain conductance, the
IBUF pull-up and the current limit's bias) still give 60.2 dB, and the pass
device alone gives 64.4 dB.

Output noise
------------

``make noise`` integrates the output noise from 10 Hz to 100 kHz at every
corner (``signoff sim signoff/weldo.toml noise --corner tt,ss_cold,ff_hot``)
and lists the largest sources. The first columns are the circuit before the
amplifier's redesign (commit 1a1eb2c), the others the circuit as it stands,
both with the drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 1 mA
     - Before, 20 mA
     - Now, 1 mA
     - Now, 20 mA
   * - tt
     - 78.6 uV
     - 78.7 uV
     - 42.8 uV
     - 43.8 uV
   * - ss_cold
     - 70.1 uV
     - 71.1 uV
     - 38.6 uV
     - 39.9 uV
   * - ff_hot
     - 87.2 uV
     - 87.4 uV
     - 47.6 uV
     - 48.6 uV

Extraction splits every device into its fingers, so the shares come from the
same bench on the schematics (``--schematic``), summed in quadrature by
group. At tt and 1 mA the input pair gives 30.3 uV (71.1 uV before), the
mirror 13.7 uV (25.0 uV), the divider 19.2 uV, the bias 16.1 uV (8.1 uV) and
the rest of the amplifier 8.6 uV. At ff_hot and 20 mA the same groups give
33.8, 14.2, 20.7, 20.5 and 12.1 uV. The pair and mirror noise is almost all
flicker noise. The bias's share grew because stage 2's source now copies
IB_DRV 12.5 times and stage 1's gain is lower, and its largest source is the
IB_DRV filter resistor (thermal noise up to its 65 kHz corner). The divider's
lower unit alone gives 14 to 17 uV, so at 120 kohm the divider holds the
total above about 20 uV whatever the amplifier does.

Model
-----

model/weldo.py holds the regulator's equations and model/bench.py makes its
block runs at the corner in hand, with weldo_ea and weldo_divider extracted.
``signoff sim signoff/weldo.toml model --corner CORNER`` runs them. Each load
(1 and 20 mA) takes two decks:

* model/open_loop.sp opens the loop at the divider's top as the loop-gain
  bench does and holds VOUT at ac ground with 1 F. It gives the amplifier's
  gain A = -VG/VFB, the divider's transfer to VFB, the coupling alpha from
  VIN to VG and N2 with VFB and VOUT at ac ground, and the input-referred
  noise at the divider's top from ``.noise``.
* model/pass.sp holds weldo_pass at that operating point between sources and
  reads its admittances: gm from VG, gds from VIN and gm + gmb + gds from
  VOUT.

The follower's source node gives

.. math::

   \frac{v_{out}}{v_{in}} = \frac{g_{ds} + g_m \alpha_{VG}}{g_s + Y_{out}}
   \cdot \frac{1}{1 + T}, \qquad
   T = \frac{g_m \beta A}{g_s + Y_{out}},

with g_s = gm + gmb + gds and Y_out the output capacitor part (1 uF, 10 mohm,
0.5 nH), whose pole g_s/C is the loop's dominant pole. The first term is the
two paths of the PSR analysis in "A High-Stability Voltage Regulator with
Transient Response Enhancement and Enhanced PSR" (Methods, PSR analysis),
and the second is the loop. The output noise is the input-referred noise
shaped by T/(1 + T) and integrated from 10 Hz to 100 kHz. The output error
adds to the operating point's systematic error the 3 sigma offset of stage 1
(the pair, and the mirror referred through gm_m/gm_p, which is read as
VFB/(2 v(d1))), the divider's ratio sigma (sqrt(6)/3 of one unit's), the line
term |v_out/v_in| at 10 Hz times 0.6 V, and the load term, Z_out integrated
from 1 to 20 mA with Z_out a power law of the current between its two
points. The model leaves out the paths from VOUT back into stage 1's supply
and the cascode gate, which the loop suppresses.

The bench also runs benches/psr.sp on the transistors and prints psr_error_db,
the larger absolute difference at 1 and 20 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model PSR 1 / 20 mA
     - Transistors 1 / 20 mA
     - psr_error_db
     - Model noise 1 / 20 mA
     - alpha_vg 1 / 20 mA
   * - tt
     - 70.63 / 67.35 dB
     - 70.68 / 67.40 dB
     - 0.057
     - 79.1 / 79.4 uV
     - 0.021 / 0.028
   * - ss_cold
     - 69.38 / 62.86 dB
     - 69.42 / 62.91 dB
     - 0.046
     - 70.6 / 71.8 uV
     - 0.019 / 0.027
   * - ff_hot
     - 69.21 / 66.45 dB
     - 69.26 / 66.53 dB
     - 0.080
     - 87.9 / 88.3 uV
     - 0.030 / 0.041

The model's noise is within 1 % of the noise bench at tt (78.6 and 78.7 uV
extracted). Its output error bounds at the 1 mA operating point are +11.9 /
-10.6 mV at tt, +14.3 / -9.9 mV at ss_cold and +9.2 / -12.9 mV at ff_hot,
beside 13.2 / -12.3 mV from the accuracy rows over temperature. Its load
term, 1.7 to 2.2 mV from 1 to 20 mA, is below the load_regulation bench's
2.89 mV from 0 to 20 mA, because the span below 1 mA and the moving IBUF
share are left out. At 20 mA, the coupling at VG (gm alpha = 4.1 mS at tt)
outweighs the drain conductance (2.7 mS). With IB_DRV's filter capacitor
returned to VIN in the bias's schematic (the first form of the planted fault
bias_filter_to_vin), alpha_vg rose to 20 and the model gave 15.4 / 10.0 dB
against 16.1 / 14.2 dB on the transistors.

Sequencer flow
--------------

weldo_seq is placed and routed by the stock OpenROAD-flow-scripts flow for
ihp-sg13g2. ``make flow`` runs ``flow/run.sh``, which empties build/flow,
takes the RTL through the flow to the final layout with two threads, and then
times the routed database in one OpenROAD session for each corner. The
parasitics in those sessions are extracted by OpenRCX from the platform's
rule file. The script prints route_violations, counted in the detailed
router's final DRC report, and the worst setup and hold slack of the two
corners. Both corners also take part in the flow's own repair
(CORNERS = slow fast).

The constraints in flow/weldo_seq.sdc are:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CLK
     - 1000 ns period
   * - Input transition, every input
     - 1 ns
   * - Input delay, RST_N, START and the three flags
     - 0 to 250 ns after the rising edge
   * - Output delay, every output
     - 250 ns before the next rising edge, no hold time
   * - Output load
     - 20 fF
   * - Derate, cells and nets
     - 0.95 early, 1.05 late
   * - Hold check
     - removed from START, WIN_LO_OK, WIN_HI_OK and ILIM_OK

The liberty fanout limit of 8 also binds the clock tree, so the tree is built
with CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100. The tracks of Metal1 to
Metal5 are laid on the cells' grid (0.48 um in x, 0.42 um in y) with a global
routing adjustment of 0.3, the fill leaves out the decap cells, and hold
repair aims at 0.05 ns of slack. The first run routed without violation and
met timing at both corners, and no setting had to be changed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Setup slack
     - Hold slack
   * - slow
     - 1.08 V, 125 C
     - 748.57 ns
     - 0.272 ns
   * - fast
     - 1.32 V, -40 C
     - 749.41 ns
     - 0.115 ns

Command: ``signoff sim signoff/weldo.toml flow -j 1``. Setup slack is the
750 ns that the port delays leave, less the logic. The worst hold path is a
synchronizer's first stage driving the second directly. The flow's own final
report, with both corners in one session, gives 748.42 ns and 0.11 ns.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area
   * - Flip-flops
     - 33
     - 1617 um2
   * - Logic gates and inverters
     - 127
     - 1214 um2
   * - Clock buffers and clock-tree load inverters
     - 16
     - 169 um2
   * - Port and repair buffers
     - 36
     - 270 um2
   * - Fill
     - 551
     - 5984 um2

The 212 standard cells sit in a core of 97.9 um by 94.5 um (35 %
utilization) inside a die of 133.5 um square, whose margin holds the TopMetal
supply ring. The flow took 77 to 86 s of wall time on two threads, of which
detailed routing took 30 s, and the whole bench with its two timing sessions
took 88 s.

Fast current-limit path
-----------------------

In a 10 mohm short of VOUT the self-powered first stage loses its supply,
weldo_startup pulls HOLD low and stage 2 drives N2 and VG to full scale. The
limit amplifier slews its 2.4 pF at 1 uA, so before this path the limit took
over only after about 1.6 us, and at tt with 1 uF and 20 mA the VIN current
reached 1063 mA (50 ns average) and stayed above 60 mA for 1.72 us
(``signoff sim signoff/weldo.toml hard_short --corner tt`` on the netlist
before the fast path).

The fast path in weldo_ilim pulls VG down directly, with no amplifier between
the sense current and the gate but one pair:

.. list-table::
   :header-rows: 1

   * - Part
     - Size and reason
   * - tap RS_FAST
     - RS is split into 8.6 um and 95 um of rppd (4.3 and 43.2 squares), so
       RS_FAST reaches VREF at 1.10 times the current at which RS_TAP does.
       Both amplifiers read the same copy of the sense current, so the copy's
       own errors cancel in the ratio.
   * - pair and mirror
     - hv PMOS of 10 um by 4 um and hv NMOS mirror of 10 um by 4 um, with
       their wells at VIN. Their mismatch sets the spread of the threshold.
   * - tail
     - one bias unit (0.5 uA) and a 1:400 copy of the sense supply device
       (0.7 uA at the threshold). The copy lets the pair deliver tens of uA
       in a short and costs nothing at no load. The bias unit discharges FAST
       whenever the current is below the threshold.
   * - FAST
     - 30 kohm of rhigh and 1.9 pF of MIM to VSS. The pair's excess current
       is integrated, so the path holds RS_FAST at VREF exactly, and the zero
       near 2.7 MHz keeps the loop through VG stable.
   * - pull-down
     - hv NMOS of 40 um by 0.45 um with 1 kohm of rppd under it, which sinks
       up to about 0.3 mA from VG at ss_cold.
   * - kick
     - hv PMOS of 4 um by 0.5 um from the main copy's drain into FAST, gate at
       ISENSE. ISENSE sits 0.26 V below VIN in regulation and in the settled
       limit. It falls by a volt or more only while the pass current rises
       faster than the supply device's gate, slewed by its 0.5 uA sink, can
       follow, and then the kick charges FAST within a few nanoseconds.
   * - VREF filter
     - 1 Mohm of rhigh and 1 pF between VREF and the pair's gate (VREF_FAST).

The short_circuit bench measures the threshold. After its transient it holds
VOUT at 0 V, drives VG from outside through 1 ohm, sweeps it, and reads the
output current where FAST passes 0.6 V. fast_threshold_ratio is that current
over the settled limit of the same run, so both come from one mismatch
sample.

Trim DAC
--------

The divider is a string of rppd units from VOUT to VSS: one 40 kohm arm unit
at the bottom, 45 step units of 7 um by 2.1 um (about 88 ohm, 10 ohm of it
in the two ends), and two arm units at the top. An arm unit is two rppd
pieces of 4 um by 300 um in series, the same 150 squares as one 2 um piece
at four times the area, so the ratio's mismatch sigma is 0.025 % (the
kit's 1.5 % um over the square root of the area, times sqrt(6)/3). The 32
taps TP0 to TP31 lie between the lowest 32 step units, and the fourteen step
units above TP31 put TP15 on one third of VOUT with equal arm units
(RL + 15 Rs = (3 RL + 45 Rs)/3). A step moves VOUT by Rs/(RL + 15 Rs),
about 0.22 %. A short step unit of the arms' width would be almost all end
resistance, whose sheet and temperature coefficients differ from the
body's, so the step unit is wide and 2.1 um long and its ends stay near
12 % of it. The string carries 9.98 uA at 1.20 V.

The tree is five levels of lv NMOS switches (62 in all) from the taps to
VFB, driven by two inverters a bit on VOUT. Tap k = 15 - c for the
two's-complement code c, so the tree's select word is {D4, D3N, D2N, D1N,
D0N}. The switches carry only the amplifier's gate current. The feed-forward
capacitor goes from VOUT to TP15, where the string holds it, and a 7.6 Mohm
rhigh bleed (seven 1.09 Mohm units) ties TP15 to VFB for the time that the
switches are dark.

Divider alone at tt without mismatch, VOUT forced to 1.20 V (a code sweep of
weldo_divider with the bits from B-sources, not kept):

.. list-table::
   :header-rows: 1

   * - Code
     - VOUT change
     - Without the bleed
   * - -16
     - -3.383 %
     - -3.384 %
   * - 0
     - +0.0002 %
     - 
   * - +15
     - +3.396 %
     - +3.397 %

Every step is 0.216 to 0.232 % of VOUT in that sweep. The bleed compresses
the range by about 0.03 % of itself, because the tree's few kilohms lie
against 7.6 Mohm. Off switches see only the few millivolts between
neighbouring taps, so with code 00000 at ff_hot VFB sits 0.25 uV above TP15
(0.75 uV at VOUT) against the 0.1 mV aim. With VOUT forced to 0.6 V the
tree still passes the tap at ff_hot, and below that the bleed holds VFB on
TP15.

Trim search
-----------

benches/trim.py is the trim bench. For each mismatch sample it writes
benches/trim.sp behind the header and netlist that signoff gives it and runs
ngspice once. The sample keeps its mismatch through every analysis of the
run. At 27 C, 3.3 V and 10 mA it takes the operating point at code 0, jumps
to the code that the nominal step of 2.4 mV predicts and walks one code at a
time until it holds the code nearest three times VREF at the pin, the target
of the accuracy bench. The script checks that the chosen code has the
smallest error of those tried and that the next code beyond the target was
tried too. With that code it runs one DC sweep of a control voltage at each of
-40, 27 and 105 C. The sweep walks supply and load from 3.0 V and no load to
20 mA, then to 3.6 V, then back to no load, each leg continuous so that each
point converges from the last, and the script reads the twelve corners of
supply, load and temperature. The nominal run, without mismatch, tries all
32 codes and also gives the steps and the range.

Every operating point needs ngspice's dynamic gmin stepping, which costs
about 4 s a code, so a mismatch sample takes about 30 s alone and the
nominal run about 150 s. A DC sweep of the code itself in steps of 0.05,
which reuses each solution for the next, still needed gmin stepping at
twelve of the decoder's transitions and took 120 s against about 130 s for
the 32 operating points; whole-code steps took 248 s and left code -6 in
the unstarted state. A coarser supply and load sweep (0.1 V steps of the control voltage) took
longer than the 0.02 V one, as each point needed more iterations.

``signoff sim signoff/weldo.toml trim --corner tt,ss_cold,ff_hot --samples
20`` at commit a0a29cf, the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Nominal code
     - +1
     - +1
     - +2
   * - Nominal trimmed error, max / min
     - 5.26 / -2.58 mV
     - 6.66 / -1.35 mV
     - 6.70 / -1.06 mV
   * - trim_step_min, trim_step_max
     - 0.995, 1.131
     - 0.988, 1.122
     - 1.001, 1.142
   * - trim_range_low_pct, trim_range_high_pct
     - -3.30, +3.31 %
     - -3.27, +3.27 %
     - -3.34, +3.34 %
   * - Codes chosen, 20 samples
     - 0 to +2
     - -1 to +2
     - 0 to +3
   * - trimmed_err_max_mv, mean / sigma / mean + 3 sigma
     - 6.27 / 0.81 / 8.69 mV
     - 6.14 / 0.69 / 8.23 mV
     - 6.18 / 0.70 / 8.28 mV
   * - trimmed_err_min_mv, mean / sigma / mean - 3 sigma
     - -1.65 / 0.84 / -4.17 mV
     - -1.97 / 0.82 / -4.45 mV
     - -1.67 / 0.82 / -4.13 mV
   * - Spread, max - min, mean of the samples
     - 7.91 mV
     - 8.12 mV
     - 7.84 mV

The steps are in units of the nominal 2.4 mV (0.2 % of 1.20 V). The drawn
step is 0.22 % of VOUT, so most steps read 1.1. trimmed_err_low is met at
every corner and trimmed_err_high is missed at every corner (Failures and
fixes, Trimmed error above 6 mV). The spread within one sample, about 8 mV,
is set by the untrimmable terms: the load regulation from 0 to 20 mA (about
4 mV), the drift over temperature and the line term. In every sample the
highest point is at 105 C, 3.6 V and no load and the lowest at -40 C,
3.0 V and 20 mA. In the nominal tt run the load moves VOUT from +2.3 to
+2.5 mV at no load to -1.7 to -1.5 mV at 20 mA at 27 C, heat adds about
2.8 mV at no load and cold takes about 0.8 mV at full load, so the spread
lies mostly above the trim point and the samples span -1.7 to +6.3 mV on
average. The step's quantisation moves
both ends together by up to half a step, a sigma of about 0.7 mV, which is
most of the sigma in the table.

model/weldo.py bounds the trimmed error as half a nominal step, plus the
drift from 27 C to -40 or 105 C on the side where it moves (model/drift.sp,
at 10 mA and 3.3 V), plus the line term over 0.3 V of supply (the worse of 1 and 20 mA) and the
load term from 10 mA to 0 or to 20 mA, Z_out integrated as for the output
error.
Model figures per corner are in the datasheet's section Output trim.

EN and its modes
----------------

EN comes from the always-on domain at VRET levels and is read by hv NMOS
gates inside weldo_startup, whose threshold (0.70 V at tt, 0.77 V at
ss_cold for 1 uA in a 1/1 device) sits well below the 1.20 V of VRET. EN
pulls the node OFF low against two 0.5/40 um hv PMOS pull-ups in series,
which carry about 0.55 uA while EN is high and nothing while it is low.
With EN low, OFF is high and

* the header XMHEAD (20/0.5 um hv PMOS) that feeds weldo_bias from VIN
  through VIN_BIAS is off, and XMBOFF holds VIN_BIAS at VSS, so leakage
  cannot start the beta multiplier,
* the keeper XMKEEP (0.45/20 um hv NMOS) pulls EN down, so an open EN reads
  low, and a driver lifts EN against about 5 uA until OFF lets go,
* RUN is low, so XMVGOFF (0.5/20 um hv NMOS, about 10 uA) holds VG at VSS
  and XMFOFF parks weldo_ilim's flag gain stage high.

RUN rises only when EN is high and the bias is up. A 1:2 copy of IB_START
flows into 0.5/500 um of rhigh (1.62 Mohm at tt, 2.36 at ss_cold, 1.01 at
ff_hot), and BOK passes an hv threshold near half the settled bias; since
rhigh falls with temperature as the bias current rises, the trip stays
between about 0.4 and 0.5 of the bias. BOK and EN gate a series pair that
pulls HOLDG low against another 40 um pull-up, and two minimum inverters
give RUN and VGOFF. Nothing else in the regulator waits for RUN: stage 1,
the buffer and the limit start from the bias as in a power-up with EN
high, and the start-up path holds stage 2's input while VOUT is low.

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - weldo
     - weldo_ret
   * - both regulators on
     - high (VRET)
     - regulates VOUT, 0 to 20 mA
     - holds VRET
   * - retention
     - low or open
     - bias off, VG at VSS, VOUT falls to 0 V through its load
     - holds VRET

An EN start is a start at full VIN into a discharged COUT, so it is a hard
short until COUT charges: the limit and its fast path bound the current as
in the hard-short rows. The rows en_start_peak, en_start_excess,
en_start_overshoot and en_start_settles run the start with 0.47 and 1 uF at
every corner, with weldo_ret on the same board (benches/en_board.spice):
VIN through 0.2 ohm, VREF through 1 kohm, EN at VRET through 100 ohm. The
board powers up from rest in 10 us with EN low, and EN rises at 200 us,
once weldo_ret has settled. en_off_current averages weldo's VIN current
over the 10 us before EN rises. ret_disturb_mv takes the largest move of
VRET, from its value just before EN rises, while weldo is enabled, stepped
from 0.1 to 20 mA and back, shorted through 10 mohm for 30 us and
disabled. In the clean-clone CI run at commit d0139f0 weldo drew 0.0036,
0.0026 and 0.048 uA from VIN with EN low at tt, ss_cold and ff_hot, the EN
start peaked at 51.2, 46.3 and 59.8 mA (never above 60 mA for 50 ns) and
VRET moved by at most 0.65, 1.29 and 0.91 mV.

Planted faults
--------------

Each planted fault is a patch in tests/cases that ``signoff run`` applies to
a copy of the project, listed as a [[fault]] with the row that must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that fails
   * - ilim_rs_digits_swapped
     - the limit resistor's length typed with two digits swapped
     - short_circuit
   * - ilim_kick_gate_on_source
     - the fast path's kick device drawn with its gate on its own source, the
       copy's drain, as the copies beside it, so it never conducts and the
       peak returns to about 1 A
     - hard_short_peak
   * - bias_filter_to_vin (signoff/weldo_ea.toml)
     - in the drawn bias, the top plate of IB_DRV's gate filter capacitor
       wired to the VIN trunk instead of NBF
     - LVS of weldo_bias
   * - divider_unit_length (signoff/weldo_divider.toml)
     - the divider units generated 290 um long instead of 300 um in the Magic
       script
     - LVS of weldo_divider
   * - seq_short_step_condition
     - the sequencer's short step passes on ILIM_OK alone, without WIN_LO_OK
       low
     - logic_bench
   * - ilim_flag_not_parked
     - weldo_ilim's flag gain stage left without the device that holds it
       high while RUN is low, so with EN low its output rests between the
       rails and the flag inverter conducts (64 uA from VIN at tt)
     - en_off_current
   * - trim_offset_binary (signoff/weldo_divider.toml)
     - the trim decoder reads TRIM[4:0] as offset binary, its fifth inverter
       pair wired like the lower four, in the netlist and the drawn divider
       alike, so code 00000 gives the output of code -16 and the output falls
       by the whole range between codes -1 and 0
     - divider_ratio (+3.49 % at tt against 0.17 %); until commit 29fb016
       the whole circuit's trim_step_min, which caught it in the CI run at
       commit 65ee345

Failures and fixes
------------------

Stage 2 starved at full load
   With a 50 kohm load on N2 and a 36 uA source, N2 rose to 1.66 V at 20 mA
   and left about 3 uA in the common-source device, so the amplifier's gain
   fell by 9 dB at full load. The source was cut to 18 uA and the load raised
   to 125 kohm, which keeps the common-source current between 5 and 8 uA over
   load and N2's maximum near 2.2 V.

n1 pole at 7 to 9 MHz
   Stage 1 at 12 uA had an output resistance of about 230 kohm and 80 fF on
   n1, and the phase margin at ss_cold, 0.47 uF and 20 mA was 32 degrees in
   a block run with an ideal bias. The tail was doubled to 24 uA and the
   stage 2 device cut to 6 um by 0.5 um, which moved the pole to 17 to
   20 MHz.

Systematic offset from the stage 2 device
   At equal current density an lv NMOS of L = 0.5 um needs 64 mV more gate
   voltage than the mirror's L = 2.5 um device (53 to 76 mV over corners).
   The stage 2 device's width was chosen so that n1 sits at the mirror's
   voltage at typical, which leaves a drift of about 12 mV at n1, or
   1.5 mV at VOUT. With the mirror at 4 um the device is 4 um wide (see
   Offset of the drawn amplifier).

Pass device ratio
   One 150-finger pass device carried 17 to 48 % more current than 150 times
   the sense finger in the kit's model, and the short-circuit current spread
   from 34 to 56 mA over corners. The pass device was split into 15 instances
   of ten fingers, which restores the 1:150 ratio within 2 %, and RS was
   shortened from 108 um to 95 um to re-centre the limit at 40 mA.

Buffer too narrow for a short
   With a 40 um buffer, VG could not fall below the buffer's VSG (about
   1.0 V), while the pass device needs about 0.95 V for 40 mA with VOUT at
   0 V, so the limit lost control in a hard short. The buffer was widened to
   160 um.

Positive loop through IBUF
   IBUF follows the sense current, which follows VG, and a larger pull-up
   current raises the buffer's VSG and so VG. Unfiltered, this loop made the
   short-circuit current swing between 23 and 86 mA (ripple 129 %). IBUF now
   reaches its pull-up through 1 Mohm of rhigh and 2 pF to VIN (80 kHz), and
   the ripple is below 0.001 %.

Limit amplifier ringing
   With the 16 um N2 pull-down, the limit loop rang in a short at ss_cold with
   0.2 to 1.35 pF on the limit amplifier's output (58 % ripple). The
   capacitor was raised to 2.4 pF.

ILIM_OK polarity
   The first window block raised ILIM_OK while enabled and not limiting. The
   status word read 1 for a good part, because steps 1 to 4 saw ILIM_OK high.
   An inverter on ILIM_HV now makes ILIM_OK high only while enabled and
   limiting.

Window flags with the bias lost
   With IB_WIN open while enabled, the window's second stages floated and
   a flag could read high. A 2 Mohm rhigh keeper on each second-stage output
   now reads low. ``signoff sim signoff/weldo.toml window --corner tt``
   prints flags_bias_open_max_v below 1 uV at every corner, and the trip
   points move by less than 0.1 mV.

Gate clamp too high
   Three 10 um diodes clamped VG - VOUT at 3.45 V with 100 uA at tt. At
   40 um they clamp at 2.88 V (tt) and 2.56 V (ff_hot), and leak about 1 uA
   at 1.6 V at ff_hot, above the largest VG - VOUT in regulation.

Bias current
   The first beta multiplier gave 3.35 uA a branch at tt. RB was raised to
   200 um of rppd for about 2 uA.

Slow transients
   Transient runs of the whole circuit took about 39 Newton iterations a
   time point, so a 40 us load step took two minutes. Loosening abstol to
   0.1 nA and vntol to 10 uV brought this to about 2 iterations a point and
   the load step to 7 s. The window comparator's off-state nodes also needed
   rshunt = 1e12 for the operating point at -40 C.

Operating point in the current limit
   One mismatch sample at ss_cold and -40 C found its 3.0 V, 20 mA operating
   point only through ngspice's transient fallback, which settled with the
   limit engaged and VOUT 260 mV low. The accuracy bench now sweeps the load
   from 0 to 20 mA in 1 mA steps, each point starting from the last.

Sequencer clocked twice in ngspice
   adc_bridge gives X while an edge crosses between 0.3 and 0.7 VDDD, and
   Verilog counts both 0 to X and X to 1 as rising edges, so the sequence ran
   at twice the speed. rtl/weldo_seq_cosim.sv holds each input at its last
   known level until it reaches the other rail.

d_cosim path
   ngspice lower-cases the sim_args path, so an absolute path with capitals
   cannot be opened. The status bench names the compiled sequencer relative
   to its run folder. A missing image only warns and holds every output at
   0, so the bench prints accepted and rejected only when DONE is high. In one
   run of the project's tests out of two, though, ngspice hung without using
   the processor after that warning, until the test's 300 s time-out. The test
   of the missing verdict now holds START low with the image present.

Bias followed VIN (DR-14)
   The first beta multiplier had no cascodes, so the drains of one PMOS and
   one NMOS of the core and of every output sink moved with VIN. Its
   outputs moved by 6 to 10 %/V, and the stage 2 source copied IB_DRV 9:1
   into N2, which held PSR at 48 to 57 dB from 10 Hz to 100 kHz. Both mirrors
   and every output are now cascoded.

Cascodes with too little drain voltage below them
   The first cascoded core used 100 kohm of rppd for each cascode gate, which
   left 0.11 to 0.16 V on the hv bottom devices at ss_cold. They were barely
   saturated, and the outputs still moved by 0.4 to 0.6 %/V. rhigh of about
   330 kohm gives 0.45 to 0.6 V, and the outputs move by 0.05 %/V or less.

Output conductance at high drain voltage
   IB_WIN and IB_START sit 1.9 to 2.8 V above VSS. Above about 2.4 V the hv
   sink's output conductance rises steeply (0.02 %/V at 1.5 V, 1 %/V at 3.3 V
   at ss_cold and ff_hot), so those outputs moved by up to 0.14 %/V with
   cascodes of 4 um length. Cascodes of 16 um by 8 um bring them to 0.05 %/V
   or less.

Bias ripple at 100 kHz
   The cascoded core moved by only 0.05 %/V at 1 kHz but by 3 to 4 %/V at
   100 kHz. Branch current ripple flows into NC, which carries the cascode
   resistor (330 kohm at tt) and about 2 pF of cascode gates, so NC and then
   NB follow VIN above a few kHz. PSR at 100 kHz and 20 mA was 52.5 dB at
   ss_cold. Capacitors on NC or PC helped only from about 20 pF. The IB_DRV
   sink alone now takes its gate through a 1 Mohm, 2.4 pF filter, which gave
   63.2 dB (62.5 dB in the final netlist). Twice the time constant gained 1.5 dB more but delayed IB_DRV at
   start-up from 22 to 34 us at ss_cold.

IB_DRV filter slowed the core's start
   Charging the filter capacitor through the resistor drew current from NB
   while the core started, and the VREF pull-down took 25 us to settle at
   ss_cold (bias_startup allows 20 us). An hv NMOS switch across the resistor,
   gated by the start-up node, fixed the time but broke the operating point
   of the whole regulator: gmin and source stepping failed and the transient
   fallback stopped at VOUT = 0.51 V. A second start-up device now kicks the
   filter node from PC, like the one that kicks NB, and the core settles in
   10.6 us at ss_cold. IB_DRV reaches 90 % in 22 us from the start of the
   ramp at ss_cold and in 16 us at tt.

Filter capacitor leakage
   An lv NMOS gate as the filter capacitor (20 um by 20 um) leaked enough
   at ff_hot to drop IB_DRV by 18 % through the 1 Mohm resistor, and the
   output error moved by 6 to 9 mV. The capacitor is MIM.

Short-circuit transient with a large IB_EA cascode
   With every output cascode at 16 um by 8 um, 15 of the 20 mismatch samples
   of short_circuit at ff_hot and one at tt stopped with "timestep too small"
   at the instant the short closed. VOUT falls by 1.2 V within a step there,
   and IB_EA, one lv PMOS gate voltage below VOUT, falls with it. A 4 um by
   1 um cascode on IB_EA alone lets all 60 runs converge, and IB_EA needs no
   more, because its drain follows VOUT and not VIN.

Transient convergence at the start-up kick
   With the small IB_EA cascode, a whole run of ``signoff run`` still lost
   two transients to "timestep too small": start-up at tt with 0.47 uF, at
   VIN = 1.3 V just as the start node rose and the kick began, and status at
   ff_hot with VREF for 1.20 V, at a load switch. The start-up run passes
   that instant with a 1 ns step limit, and every node was smooth there, so
   this is a convergence failure, not a circuit fault. 0.15 pF of MIM on the
   start node slows the kick's onset, and both runs and all 63 short-circuit
   runs then converge.

Limit loop rang in a short and during recovery (DR-15)
   The sense-drain cascode loop in weldo_ilim has a high-impedance pole at
   MIRROR_GATE and another at ISENSE, with little phase left between them at
   the short-circuit sense current. One mismatch sample at tt rang at 12.1 MHz
   in a settled short (ripple 10.2 %), and the status run at tt rang with
   ISENSE at 0.36 V peak to peak while VOUT recovered from the test short.
   A 0.25 pF MIM capacitor from MIRROR_GATE to ISENSE, across the supply
   device, splits the poles. The same sample then settles with 5e-6 %
   ripple, every one of the 60 short-circuit samples stays below 5e-5 %, and
   the status run recovers with ISENSE flat to 1 mV. The recovery bench alone
   did not ring without the capacitor at any corner, so the mismatch row
   short_ripple_mismatch and the status rows are the cases that would show
   this fault again.

VOUT ringing at the short step (DR-16)
   The recovery bench reproduced the 1.32 V peak (1.316 V at tt). Slowing the
   short switch's gate to a 111 ns edge left the peak at 1.326 V, because the
   four load units opening with 1 ns gate edges step 20 mA through the ESL of
   COUT and ring it with the on-chip capacitance of VOUT. Gate resistors on
   every load switch (edges near 50 ns) bring the peak to 1.1999 V at tt,
   1.2003 V at ss_cold and 1.1972 V at ff_hot
   (``signoff sim signoff/weldo.toml recovery --corner tt``).

Window trip points with mismatch
   With 20 mismatch samples the low comparator's trip point reached 5.08 mV
   (mean + 3 sigma) at ff_hot against the project's 5 mV row. The input pairs
   were doubled to 80 um2 and the mirrors raised to 64 um2 (their second
   stages kept at twice the mirror), which brings the worst to 3.42 mV
   (``signoff sim signoff/weldo.toml window --corner ff_hot``).

Ideal switch in the short-circuit bench
   The bench's own short, an ngspice switch that snaps shut, stopped one
   mismatch sample with "timestep too small" once the Miller capacitor was
   in. The short is now a conductance ramped to 100 S over 100 ns.

Operating points through the transient fallback (DR-18)
   When gmin and source stepping fail, ngspice runs a short transient and
   takes its end as the operating point. With 1 uF on VOUT that transient
   ends while COUT still charges, so one accuracy sample at ss_cold and
   -40 C started its load sweep at VOUT = 1.123 V with 36 mA in COUT, and
   another gave an error of -27.6 mV that the 30 mV guard let through.
   Nodesets on HOLD, the limit amplifier's output and RS let a plain
   operating point converge in the cases tried, but the first point of a dc
   sweep did not take them in the same way, and a loop of plain operating
   points over the load fell back more often, so the accuracy bench keeps
   its dc sweep and its first nodesets on VOUT, VG and N2, and the other
   whole-circuit benches carry the new ones. With the cascoded bias, none of
   the 364
   runs of ``signoff run signoff/weldo.toml`` fell back or failed gmin
   stepping. The outcome moved with small changes of the nodesets before
   the bias change, so a new fallback note must be taken as a fault.

Fast path tied to VREF
   The first fast path had its pair's gate on VREF itself. The pair's tail
   follows the load, so the tail node swung with every change of the pass
   current and coupled into VREF, whose source is 1 kohm, through about
   70 fF. VREF drives the amplifier, and with VOUT held by COUT the amplifier
   has a gain of about 250 from VREF to VG near 7 MHz, so the loop through
   the pass device, the sense copy and the tail oscillated in regulation, with
   the VIN current swinging from 0 to 64 mA at tt and 20 mA. The pair's gate
   now sees VREF through 1 Mohm and 1 pF. With the pair's wells at their
   source this coupling still moved the VREF pin current by tens of nA during
   start-up, which delayed bias_settle_us at ss_cold from 10.5 to 15.8 us.
   The wells are now at VIN, which gives 11.0 us.

Fast path oscillated in a short
   The first cut drove the pull-down straight from a 5-transistor comparator
   with a 1:40 tail, 60 kohm and 1 pF at FAST. Its loop gain through VG, the
   pass device's 0.3 S and the 1:1200 copy reached about 600 MHz, and in a
   hard short the VIN current swung between 5 and 100 mA for the whole run.
   The pair's transconductance was cut to about 10 uS, FAST's zero placed
   near 2.7 MHz with 30 kohm and 1.9 pF, and the pull-down degenerated.

Degenerated pair, too slow and offset
   100 kohm of degeneration in each side of the pair cut its gm but also
   limited the tail current in a short to about 16 uA, and the peak stayed
   at 955 mA at tt. A diode across the degeneration and then the kick
   brought it to 72 mA. With 20 samples the ratio then spread from 0.99 to
   1.17 at 3 sigma, because degeneration multiplies the mirror's mismatch
   when referred to the input. The pair is now undegenerated, and its gm of
   about 10 uS comes from the small tail instead (sigma 0.010).

Kick leaked when hot
   With its source at VIN the kick conducted tens of nA at 105 C with ISENSE
   0.26 V below VIN, which pulled the fast threshold down to 1.073 times the
   limit at ff_hot (RS_FAST 10 mV below VREF at the trip). The kick's source
   moved to the main copy's drain, which sits where ISENSE does.

FAST wound up at light load
   With a tail made only of the sense copy, FAST kept its charge once the
   kick had set it and the current had fallen. At ff_hot with no load the
   gate was held at 0.39 V for about a microsecond, and the return overshot
   above 60 mA (0.54 us of excess). A 50 nA leak from the bias, or a reset
   from the flag comparator, moved the threshold by up to 4 %. One fixed bias
   unit in the tail discharges FAST whenever the current is below the
   threshold and leaves the balance point where it was. A separate pull-down
   for the kick, with no memory, let the peak rise to 220 to 320 mA and was
   dropped.

Hard short closing in 1 ns
   The 10 mohm short ramped over 1 ns stopped one run with "timestep too
   small" at the closing. The hard_short bench closes it over 10 ns.

Fast threshold sweep through the transient fallback
   The first threshold sweep held VOUT at 0 V. With the first stage
   unpowered, the sweep's first point of one sample at ss_cold failed gmin
   and source stepping and took ngspice's transient fallback. With VOUT held
   at 0.1 V every one of the 63 runs converges directly, and that sample's
   ratio moved from 1.0992 to 1.1002.

Via over the ISENSE gap
   The bus routine of layout/weldo_pass.tcl painted a via wherever an upper
   metal was listed, which would have put Via3 across the gap that lets
   ISENSE out through the VIN Metal3 and shorted ISENSE to VIN. It now paints
   a via only where both metals are present. The slip was found by reading
   the script before its first run.

Port labels moved onto via layers
   Magic moved the port labels placed over via arrays onto the via layers
   (VIN to TopVia2, VOUT to TopVia1, VSS to the tie contact, ISENSE to
   Via2). The labels now sit on the arrays' edges, on their metal.

Guard test lost its fault
   Once weldo_pass was drawn, the guard test of the psr bench printed
   figures with its planted fault applied, because the patch edited
   netlist/weldo_pass.spice, which is no longer simulated. The patch now
   ties the pass instance's gate to VSS in weldo_core.

Whole-circuit runs slower with the drawn pass device
   Magic extracts the 15 pass devices as 150 single-finger devices, and
   every whole-circuit bench became 2 to 2.5 times slower. The status run at
   ff_hot went from 125 s to about 200 s. The project's tests now run on
   four to eight workers (pytest-xdist), which keeps CI under 30 minutes on
   8 cores.

Offset of the drawn amplifier
   With the first-cut sizes the extracted amplifier's input offset reached
   -3.66 mV at 3 sigma (20 samples, tt) against its 3.3 mV share of the
   error budget. The mirror was lengthened from 2.5 um to 4 um (80 um2 each),
   which raised D1 by 21 mV, and the common-source device was narrowed from
   6 um to 4 um to bring HOLD back to D1. The row now reads 2.97 mV
   (``signoff run signoff/weldo_ea.toml``). A 40 um pair met the row with
   more room but cut the phase margin at tt, 0.47 uF and 20 mA to 34.5
   degrees, so it was not kept.

Gate contacts on one side
   Leaving out each transistor's lower gate contact put the guard ring's
   implant within 0.22 um of the gate end, which the kit's DRC deck flags as
   a pSD space. Every device keeps both contacts, and the unused lower pads
   are lengthened for the Metal2 minimum area.

Resistor ends open after integer division
   Tcl divided 237 by 2 as integers, so XRL's end wires landed 0.5 um off
   its contacts and LVS found two open ends. The script divides in floating
   point.

Resistor marker layers
   Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so
   LVS found no resistors. For weldo_ea, layout/resistor_marks.py copies the
   resistor cells' SalBlock to EXTBlock and pSD to nSD after Magic. The
   divider's script first wrote its EXTBlock shape as a small GDS cell and
   read it back with ``gds readonly true``. Every drawn cell now goes
   through the same make step (build/layout/CELL.magic.gds to
   build/layout/CELL.gds), which fails if a SalBlock shape lies outside a
   generated resistor cell.

Wiring capacitance in the loop
   Adjacent HOLD and N2 trunks coupled 6 fF across stage 2, a Miller
   capacitance on n1, so VSS now runs between them. In the first floorplan N2
   carried 66 fF and its pole fell to 11.5 to 15.8 MHz at ss_cold; placing
   stage 2 between its load resistor and stage 1 cut N2 to 37 fF. IBUF ran
   beside IB_DRV (27.6 fF) and PA (14 fF), which bypassed its 80 kHz filter,
   and the extracted loop rang near 4 MHz, so IBUF now runs outermost. HOLD
   on a trunk over the axis of stage 1 carries 11 fF instead of 17.7 fF. In
   the compact cell HOLD's trunk rises from stage 2 on the axis and N2's runs
   below it, so the two never run side by side (0.01 fF between them).

Tie ring without p+ implant
   The divider's first substrate ring was a 0.6 um contact ring with no pSD
   around it, and DRC gave about 4,000 markers (Cnt.c, Cnt.g2, M1.c1). The
   ring is now 0.6 um of pSD and Metal1 with a 0.3 um contact row down its
   middle.

Larger pair raised the crossover
   The first resize of stage 1 for noise (pair 40 um by 2 um, mirror 10 um
   by 6 um, feed-forward capacitor scaled to 32 um) left 0.6 degrees of
   phase margin at tt, 0.47 uF and 20 mA, schematic. Stage 1's gain rose
   from 28.8 to 32.4 dB and its pole fell from 13.4 to 10.7 MHz, and the
   larger feed-forward capacitor lifted the divider's gain above its pole,
   so the crossover moved from 5.8 to 8.4 MHz. XRG across the mirror now
   sets stage 1's gain, and the feed-forward capacitor stays at 16 um.

Stage 2 current as a difference
   The common-source device carries the stage 2 source's 9 IB_DRV less
   the load's N2/RL. Over corners that was 2.5 to 11.3 uA, 0.27 to 0.68
   of the mirror's current, so HOLD moved by 120 mV against D1's 16 mV and
   the resized amplifier's systematic offset spread from -5.2 to -0.7 mV.
   The source is now 12.5:1 (25 uA), the load 110 kohm, and the device 2 um
   long at the mirror's current density, and the offset with weldo_bias
   feeding the bench lies within 0.45 mV of zero at every corner.

Stage 2 gain at ss_cold
   With the common-source device matched at 5 um by 2 um, stage 2's gain
   was 21 dB at every corner instead of 13.6 dB at ss_cold, and the phase
   margin at ss_cold, 0.47 uF and 20 mA fell to 15 degrees. Mirror and
   common-source device now run near 0.25 V of overdrive (7.5 um by 8 um,
   2.4 um by 2 um), which cuts stage 2's gm to 16 to 17 dB of gain and
   the mirror's share of noise and offset with it.

Gain resistor in rhigh
   XRG in rhigh (about 300 kohm) gave stage 1 2.2 dB more gain at ss_cold
   than at tt and 3.4 dB less at ff_hot, which left 60.8 degrees at ss_cold
   and 53 uV of noise at ff_hot, 20 mA, where stage 2's noise is referred
   through the lowest gain. In rppd (0.5 um by 720 um, about 380 kohm) the
   gain stays within 2 dB over corners, the margin is 63.7 to 69.7 degrees
   and the noise at ff_hot 49.3 uV.

Tail diode noise
   The tail mirror's diode at 2 um by 2 um added 9.3 uV at ff_hot through its
   12:1 copy. At 4 um by 4 um (and 48 um by 4 um for the copy) it adds 5.1 uV.

Mirror dummies kept by LVS
   With two fingers a side, the mirror's ABBA order puts D1 strips at both
   ends, so an end dummy is a D1-to-VSS device that LVS keeps (four lv NMOS
   against three). The mirror is drawn without dummies.

Resistor end pads under the Metal2 minimum area
   Joining the folded resistor segments on Metal1 alone left the
   generator's Metal2 end pads at 0.133 um2, 66 M2.d errors. The joints are
   doubled on Metal2.

Single-tap tracks under the minimum area
   Tracks whose only tap sits on the HOLD trunk (the common-source gate and
   the mirror's centre strip) gave M3.d and M4.d errors. Every track is at
   least 0.8 um long.

Offset bench on undrawn blocks
   Fed from weldo_bias, weldo_ilim and weldo_startup as schematics, the
   block's offset row could not be judged, because an analog configuration
   holds every cell of a row's deck to its extracted layout. weldo_bias is
   now drawn, the bench takes IBUF from the bias's IB_ILIM output (2 uA
   against 2.5 uA in the part at 1 mA) and ties the sense drain to VIN, and
   weldo_startup, whose device on HOLD is off once VOUT is up, is left out.

Model's mirror ratio through XRG
   The model read gm_m/gm_p as 1/(2 D1/VFB) from the open-loop run. XRG
   joins D1 to HOLD, which swings 20 to 25 times VFB, so that reading gave
   an offset sigma of 1.43 mV. D1/VFB is now read with HOLD held at ac ground
   by 1 F, which gives 0.43 mV at tt beside 0.43 to 0.45 mV from the offset
   row's mismatch runs.

Shorted dummies in weldo_bias
   The bias array's dummies first had their gates on VSS or VIN, so LVS kept
   them as devices. LVS drops a dummy only when gate, source and drain are on
   one net, so the array's dummies now have all three on O2, and the PMOS
   pair relies on its shared source for symmetry without dummies.

Metal2 area on narrow bias devices
   On the 0.5 um devices (XMS1, XMS2, XMO6) the generator's Metal2 on source
   and drain is under the minimum area (M2.d, V2.c1), and a pad beside it
   made a notch (M2.b). These devices are drawn one finger each with their
   end pads widened outward. Turning off the lower gate contacts to make
   room broke the generator's own pSD enclosure (pSD.i, pSD.j) and was
   dropped.

Supply coupling in the drawn bias
   The first drawn bias ran NB, NC, PC and PG on neighbouring trunks and
   tracks, with 37.7 fF from PC to NB and 33 fF from PC and PG to NC. The
   multiplier's loop gain is near one, so at tt and 100 kHz NB carried
   1.18 % of VIN's ripple (0.18 % with the schematic) and PSR fell to 54.4
   and 53.0 dB at 1 and 20 mA. VSS shields alone raised PC's capacitance to
   VSS to 87 fF, so PC no longer followed VIN and PSR gained only 3 dB. The
   quiet nets (NBF, NB, NC, NA1, NA2, RS) now run on the VSS side, the nets
   that follow VIN behind a VIN shield track, ST between the two groups, and
   XRP in the PMOS row, so that every coupling between the groups is under
   2 fF (6.8 fF in all). ``signoff sim signoff/weldo.toml psr --corner tt``
   gives 64.0 and 61.5 dB, against 64.8 and 62.8 dB with only the bias as a
   schematic. Gate-to-drain capacitance in the output cascodes still couples
   each output to NC by about 1.4 fF.

Bias fault on the schematic
   bias_filter_to_vin first returned the filter capacitor to VIN in
   netlist/weldo_bias.spice. Once weldo_bias was drawn its schematic was no
   longer simulated, and the CI run gave "no item of spec:psr_20ma went from
   pass to fail". The slip is now planted where the capacitor is wired, in
   layout/weldo_bias.tcl, and LVS in signoff/weldo_ea.toml, where the bias
   is drawn, catches it (the whole-circuit configuration runs no LVS). The same slip in the layout
   lowers psr_20ma only to 53.6 to 55.0 dB, above the 45 dB limit
   (``signoff sim signoff/weldo.toml psr`` on a patched copy), because the
   drawn core's ripple is small, so the PSR row alone would not catch it.

CI time with the drawn bias
   With the redesigned amplifier and the drawn bias, the whole-circuit
   configuration's spec check took 1495 s on 8 cores (885 s before), and the
   whole CI would have run about 37 minutes. A status run at tt took 8.0 min
   against 5.2 min before the redesign, and 6.4 min with only the bias from
   its schematic. The status and quiescent benches now cap their time step
   at 100 ns and 1 us instead of 20 ns and 0.1 us, because the
   truncation-error control already sets the step at every edge: the status
   word and the quiescent current came out the same, and those runs took
   30 % and 84 % less time. A 0.5 us cap on the startup bench gave the same
   figures at ss_cold but stopped with "timestep too small" at tt with
   0.47 uF in CI, so that bench keeps 0.1 us. The tests run beside the sign-off, whose tails leave cores idle.

Bias settling read through VREF
   The startup bench reads the bias from the VREF pin's current, the VREF
   pull-down's copy of the bias. The larger input pair draws about 17 nA of
   gate current from VREF while VOUT charges (4 nA with the old pair), so at
   ss_cold with 0.47 uF the pin current stays under 90 % of its final value
   until VOUT settles and bias_settle_us reads 24.7 us, while the IB_START
   copy inside weldo_startup reaches 90 % at 12.2 us (a probe of the same
   run). The row bias_startup is judged at the bench's 1 uF, where it reads
   15.9 us with the drawn bias. The bench keeps the pin current, which a
   tester can see.

Tree resistance against the amplifier's gate
   With 1 um switches the tree's 15 kohm and the pair's gate made a pole
   that cut the phase margin at tt, 0.47 uF and 20 mA from 64.9 to 59.5
   degrees on the schematic. The switches are 4 um wide, which gives
   63.5 degrees.

Trim pull-downs with VOUT on the gate
   A 0.15 um by 10 um pull-down with VOUT on its gate drew 2.1 uA from a
   driven TRIM pin at ff_hot. Its gate is on the string's 0.8 V node MID,
   which gives about 1 uA there and still tens of nanoamperes at ss_cold.

Start-up runs stopped at the trimmed codes
   Two of the ten start-up runs at ss_cold on the schematic stopped with
   "timestep too small" at node vin, one at 3.26 us as the bias's start-up
   kick fires repeatedly near 1 V of VIN (current pulses of about 3 uA
   every 0.25 us), one at 18.5 us as VOUT rose. The two circuits that failed
   differ from ones that passed only in trim sources held at 0 V. 10 pF of
   pad and package capacitance on VIN in the startup bench lets both runs
   through to the end (``signoff sim signoff/weldo.toml startup --corner
   ss_cold --schematic``). Peak, settling error and start-up time of the
   untrimmed runs did not move, but bias_settle_us at 1 uF went from 10.96
   to 14.35 us, and two runs whose circuits differ only in those 0 V trim
   sources gave 10.96 and 14.35 us. The bias current passes 90 % of its
   final value during the kick's pulses, so the figure lands on one pulse or
   the next. A 0.05 us step cap also passed, at twice the run time.

Quiescent run stopped with the pass device held off
   The guard test that holds the pass device off
   (tests/cases/pass_held_off.patch) stopped in the quiescent bench with
   "timestep too small" at node vin 1.36 us into the VIN ramp: the ramp was
   one straight segment, the step had grown to 0.6 us, and the bias kick's
   onset near 0.45 V then could not be resolved. 10 pF or 1 nF on VIN moved
   the stop to later times, and a vertex every 0.2 us on the ramp let the
   held-off run through but stopped the working circuit at 37.6 us, where
   the loop takes over from the current limit near 1.18 V after a 1 us step.
   The quiescent current is a DC figure, so the bench now takes the
   regulating operating point, as the load_regulation bench does, and
   keeps its guards on VOUT and the VREF pin current. It reads 96.06 uA at
   tt (``signoff sim signoff/weldo.toml quiescent --corner tt``) against
   96.4 uA from the 2 ms transient before, and start-up stays with the
   startup bench.

Trimmed error above 6 mV
   trimmed_err_high misses its 6 mV at every corner, three attempts:

   1. Trim to three times VREF at 27 C, 3.3 V and 10 mA, as the bench does:
      8.69 mV at tt (mean 6.27, sigma 0.81 mV), 8.23 mV at ss_cold and
      8.28 mV at ff_hot, with trimmed_err_low at -4.17 to -4.45 mV (the run
      of the section Trim search). Each sample spreads about 8 mV over
      line, load and temperature, and the quantisation of a 2.6 mV step
      adds a sigma of about 0.7 mV to both ends.
   2. Trim to three times VREF less an offset that centres the spread,
      computed offline from the runs at tt of an earlier version of the
      bench, in which 16 of the 20 samples converged: an offset
      of -2.3 mV gives 6.10 / -6.36 mV at 3 sigma and -2.0 mV gives
      6.20 / -5.98 mV, so no offset holds both rows. Centred, the 8 mV
      spread leaves about 2 mV for three sigma of quantisation and
      mismatch, which alone take 2.1 mV.
   3. Halve the load regulation, the largest term of the spread, by
      doubling stage 1's gain (XRG from 719.7 um to 1439.4 um): 6.99 mV at
      tt on the schematic, and the phase margin at 0.47 uF and 20 mA fell
      from 63.5 to 33.1 degrees (29.5 degrees at code -16) against the
      45 degree limit. The change was not kept.

   A half-size step would cut the quantisation sigma to 0.35 mV but needs
   64 codes for the same range, a sixth TRIM bit the plan does not have. The
   row stays open with its best figure, 8.23 to 8.69 mV, on signoff/pending
   and in the row's out_of_reach records; trimmed_err_low is met. Since the
   pass fingers were merged the samples draw new values, and the CI run at
   commit 5e65cdf reads 8.99 mV at tt, 8.10 at ss_cold and 8.24 at ff_hot
   (trimmed_err_low -4.11, -4.43 and -4.12 mV), which signoff/pending now
   gives.

CI time with the drawn trim divider
   The extracted weldo_divider now holds 153 devices (62 tree switches, the
   decoder's inverters and pull-downs, 47 step and 6 arm pieces, the bleed)
   and 1320 parasitic capacitors, against five resistors before, and every
   whole-circuit bench simulates it. A status run at tt took 508 s alone
   (the deck of the CI run at commit 1856e33, rerun by ngspice), against
   321 s inside the CI run before the trim divider, and the CI run at
   1856e33 spent 2881 s in the whole-circuit spec check, with other
   simulations beside it on the machine for part of that time. Three ways to
   speed the runs did not hold: ngspice's KLU solver stopped the status
   run at 2 us with "timestep too small" at the trim sources' branch (with
   B-sources too); a 500 ns step cap in the status run saved 5 % (485 s);
   and a DC sweep of the code for the trim search took 120 s against about
   130 s for 32 operating points (Trim search). A full nodeset
   lets the operating point converge without gmin stepping (1.5 s against
   6.9 s), but it names the extracted cells' internal nets, which change
   with every layout. The trim end-code sweeps moved to ``make trim_ends``
   (Special runs); the rest stays in CI, which took 2932 s at commit 65ee345
   (README, Sign-off),
   above the 30 minutes that the trim issue aimed at.

CI time mended
   The runs were measured one bench at a time at tt (``signoff sim
   signoff/weldo.toml BENCH --corner tt --samples 0``, each run's time from
   its folder) and profiled with ngspice's ``rusage all``. Device evaluation
   took three quarters of every Newton iteration, and the operating point of
   each analysis took about 1000 iterations of gmin stepping. Four changes
   hold, and none changes a circuit, a limit or a row:

   * Pass fingers merged (below): a status run at tt took 261 s against
     384 s, and a short-circuit run 39 s against 50 s, side by side with the
     same deck on the unmerged netlist.
   * The accuracy bench sweeps VIN inside the load's 1 mA steps, one DC
     analysis instead of two, so 3.6 V starts from the solution at 3.0 V:
     1379 Newton iterations against 2944, err_max_mv -0.093502 against
     -0.093511 at tt.
   * The short-circuit transient caps its step at 100 ns instead of 20 ns
     (Short-circuit step cap, below): 1437 time points against 3708, the
     same ishort_ma (39.6369) and fast_threshold_ratio (1.10504) at tt.
   * The trim decoder fault is planted in signoff/weldo_divider.toml and
     caught by divider_ratio on the drawn divider alone (+3.49 % at tt,
     ``signoff sim signoff/weldo_divider.toml divider_ratio --corner tt
     --samples 0`` on a patched copy), since the whole circuit's
     trim_step_min needed the trim bench's 32 operating points a corner
     while every other core idled at the end of the run. .ci/run also runs
     the drawn blocks' configurations beside the whole circuit's.

   Three more did not hold. A nodeset of the 202 schematic-named nets of
   the accuracy deck (the extraction keeps the schematic's net names) let
   its operating point converge in 14 iterations at tt against 1005. With
   the DUT's 175 of them, taken at tt, the accuracy sweep at ff_hot and
   105 C took 512 iterations against 1311, but at ss_cold and -40 C its
   points fell back to gmin stepping again and again (36,459 iterations
   against 1958). A 10 mV then 1 mV sweep
   of the fast path's threshold took as long as the single 1 mV sweep,
   because its operating point, with VOUT held at 0.1 V, dominates. A DC
   sweep of the trim code, with the bits moving linearly between codes in
   0.05 steps, fell back to gmin stepping at many points, as Trim search
   found. A 0.2 us step cap on the start-up bench stopped with "timestep
   too small" at ss_cold with 0.47 uF, as 0.5 us had at tt, so that bench
   keeps 0.1 us. The clean-clone CI run at commit 29fb016 took 1755 s on 8
   cores: the whole circuit's spec check 1528 s (2446 s at 65ee345) and its
   faults 210 s, of which the kick fault's twelve hard-short runs, two at a
   time, took all. The hard-short bench then capped its step at 10 ns
   instead of 5 ns: the twelve runs at the three corners gave the same
   peaks within 0.01 mA and the same excess times, in two thirds of the
   time (``signoff sim signoff/weldo.toml hard_short --corner
   tt,ss_cold,ff_hot --samples 0``). The clean-clone CI run at commit 5e65cdf took
   1587 s: spec check 1443 s, faults 129 s, every row as at 29fb016 but
   hard_short_peak (107.489 against 107.484 mA).

Pass fingers merged
   Magic extracts each of the pass device's 150 fingers, its four sense
   fingers and its dummies as one instance, 161 PSP evaluations at every
   Newton iteration of every whole-circuit run. ``make layout`` runs
   ``signoff extract`` on signoff/weldo_pass.toml and layout/merge_parallel.py
   merges the instances that share gate, bulk, sizes and junction areas and
   whose drain and source are the same two nets in either order, into nine
   instances with m; signoff/weldo.toml names the result as weldo_pass's
   extracted netlist, and signoff checks it against the schematic and
   Magic's capacitance. The kit scales current, charge and the threshold
   mismatch with m, so the merged device is the same device; only the width
   and length mismatch (3 nm each) is drawn once for all fingers of a group,
   a wider spread than the drawn device has. weldo_pass's own configuration
   still judges Magic's netlist as it is. The short-circuit deck at tt gave
   ishort_ma 39.6369 mA and fast_threshold_ratio 1.10504 on both netlists.
   Since the mismatch draws follow the netlist's order, every
   sample of the whole circuit draws new values from its seed: in the CI
   run at commit 29fb016 fast_threshold_ratio spans 1.063 to 1.145 at mean
   +/- 3 sigma (1.079 to 1.129 at 65ee345), trimmed_err_high reads 8.99 mV
   at tt (8.69), and every row that was met is met.

Short-circuit step cap
   The limit loop rang once at ss_cold (Limit amplifier ringing). With the
   limit capacitor cut from 40 um square to 6, 10, 16 and 22 um (0.05 to
   0.73 pF) in the deck of ``signoff sim signoff/weldo.toml short_circuit
   --corner ss_cold --samples 0``, the loop rings at 84.7, 81.0, 74.2 and
   81.5 % ripple with the 20 ns step cap and at 84.7, 81.0, 74.2 and 81.4 %
   with 100 ns, so the truncation-error control follows the ringing and the
   wider cap hides none of it.

Flag stage left floating with EN low
   The first EN cut switched the bias off and held VG low, and weldo still
   drew 2.45 uA from VIN with EN low at tt from an operating point (64 uA
   after a power-up from rest): with no bias, weldo_ilim's flag gain stage
   had only leakage on its load and input, rested between the rails, and
   the minimum inverter behind it conducted. A 0.5/0.5 um hv PMOS on RUN
   now holds the stage high while the regulator is off. Every other branch
   carries pA with EN low. The planted fault ilim_flag_not_parked removes
   that device again.

VG pull-down too strong
   A 2/0.45 um hv NMOS for XMVGOFF made the operating point fail in every
   bench with EN high: gmin and source stepping failed, the transient start
   took over and left VOUT at 0.35 V. At 0.5/2 um (about 0.1 mA) the benches
   at tt converged, but the first clean-clone CI run with EN (commit
   85ebdea, SIGNOFF FAIL) fell back to the transient start in 29 runs and 8
   trim runs, nearly all at -40 C or without load: accuracy at -40 C at
   every process corner, and at ss_cold the status, load regulation, loop
   gain, hard short and 2 ns edge benches. The transient start stopped while
   COUT was still charging at the limit (VOUT 0.31 to 0.39 V), so those runs
   printed no figure, and the run took 211 CPU minutes. On eight of those
   decks run as operating points alone, removing XMVGOFF, or replacing the
   bias detector's rhigh by an ideal resistor, let every one converge, and
   splitting that rhigh into segments or replacing it by a MOS reference
   did not. XMVGOFF is now 0.5/20 um, about 10 uA, and all eight converge
   directly. With the bias off only leakage pulls VG up, and an EN start
   that released VG before the bias was up met every EN start row (Release
   before the bias, a fault no row sees).

Operating point with weldo off beside weldo_ret
   The EN decks started from an operating point with EN low. At ss_cold
   gmin and source stepping failed, the transient start left VRET at 0.85
   to 0.91 V, and the guard on VRET voided the run. A gate nodeset for
   weldo_ret near its ss_cold value (2.05 V in place of 1.95 V) mended it,
   until a one-line change elsewhere in weldo made it fail again, and
   further nodesets on weldo_ret's bias did not hold it. The EN board now
   powers up from rest: VIN, VREF, VDDD and the window references rise in
   10 us from 0 V with EN low, so the run needs no operating point. weldo_ret
   then rises, overshoots to 1.216 V near 100 us and settles by about 200 us
   at ss_cold with 100 pF, so EN rises at 200 us.

EN start step cap
   The EN start at tt gave an inrush peak of 51.96 mA with a 10 ns step cap
   and 51.98 mA with 100 ns, with the other figures equal, in a quarter of
   the time. A 1 us cap stalled 10 us into the start ("timestep too small",
   node vin) even with 10 pF of pad capacitance on VIN, as did the VRET
   disturbance bench at 1 us, so both use 100 ns.

Release before the bias, a fault no row sees
   The planted fault first tried for the EN path let RUN rise with EN alone,
   without the bias detector. At ss_cold with 0.47 uF every EN start row held
   (46.2 mA peak, 1.199 V), because before the bias is up nothing pulls VG
   up: the buffer's pull-ups are bias currents. The bias detector stays, as
   the plan asks, and the planted fault is the unparked flag stage, which
   en_off_current catches.

Short-circuit onset under the step cap
   With the 100 ns cap alone, sample 70010 of ``signoff sim
   signoff/weldo.toml short_circuit --corner ss_cold --samples 40 --seed 7``
   stopped with "timestep too small" at 5 us (node vin), where the short
   begins to close. Its first step after the onset did not converge, and no
   shorter retry converged down to ngspice's floor of 1e-18 s. The same deck
   with a 20 ns cap ran to 37.547 mA. The short's ramp now has a corner
   every 20 ns on the same straight line. Each corner is a breakpoint, after
   which ngspice limits the next step to at most a tenth of the span to the
   following one, so sample 70010 crosses the onset in steps of 0.14 to
   5.2 ns while the cap stays at 100 ns elsewhere. It then runs to 37.547
   mA, and every run of that command (41), of the same command at ff_hot
   (41) and of ``--corner ss_cold --samples 100 --seed 11`` (101) converges.
   At tt the nominal run and the 20 samples give the same ishort_ma (39.6369
   mA, and 38.50081 mA at mean - 3 sigma) and fast_threshold_ratio (1.063547
   at mean - 3 sigma) as before, and ripple_pct moves by less than 1e-6 %.
   The transient at tt takes 1181 time points and 4976 Newton iterations
   against 1174 and 5000 with the cap alone, so the breakpoints cost no
   time.

   Two ways to shorten the bench were dropped. Ending the transient at 40 us
   with the settled window at 25 to 40 us removed 200 of the 1181 time
   points but no measurable time (24.1 against 23.6 s for the tt deck). The
   DC sweep of the fast path's threshold takes about 40 % of the run at tt,
   but FAST rises within 3 mV of VG there while the pass current moves by
   0.22 mA/mV, so a 2 mV grid would move itrip by 0.03 mA and the 1 mV grid
   stays.

Model bench lines broken by warnings
   The model bench sent ngspice's standard error into the same log as its
   figure lines, and in one run at tt a resistor model's warning broke into
   the line "vref_op = 0.399905", which the bench then read as "ref_op" and
   failed with "no value for vref_op". model/bench.py now keeps standard
   error in run.err, as the trim bench does, and still fails on any error
   line in either.

CI time of the status, trim and accuracy benches
   The clean-clone CI run at commit 7b270d8 took 182 CPU minutes, of which
   the status bench took 3067 s, trim 2484 s and accuracy 2279 s (review
   DR-38). Each bench was timed at tt with ``signoff sim signoff/weldo.toml
   BENCH --corner tt -j 2`` under /usr/bin/time and profiled on copies of its
   decks with ngspice's ``rusage all``. No circuit, limit or row changed.

   .. list-table::
      :header-rows: 1

      * - Bench at tt
        - Runs
        - CPU s before
        - CPU s after
        - Largest change of a figure
      * - status
        - 3
        - 859.7
        - 261.5
        - none, the words are 127, 33 and 33
      * - trim
        - 21
        - 625.2
        - 481.7
        - 1.6 uV, the same codes
      * - accuracy
        - 60
        - 303.5
        - 251.6
        - 0.01 uV

   Every corner of the status bench's 1 ns clock pulse was a breakpoint,
   after which ngspice cut the step to a tenth of the 1 ns edge and doubled
   it back, four times a microsecond. The clock is now a sine of the same
   period whose rising crossing is at 0.5 us, and the step cap is 200 ns,
   which leaves the adc bridge a sample in each 370 ns span beyond its
   thresholds. ngspice also lowers trtol from 7 to 1 in any deck with XSPICE
   devices, and ``set xtrtol=7`` first gave the bench the default of the
   other transient benches (taken out again, below). In a probe of the run at 1.20 V, VOUT at the end of
   each test step moved by at most 4 uV, and the sequencer's outputs moved
   by up to 0.26 us, because a clock edge is now seen at the next time
   point. At ss_cold the three runs took 233.1 CPU s and gave the words 127,
   33 and 33 (``signoff sim signoff/weldo.toml status --corner ss_cold -j
   2``), where the nine status runs of the CI run took 341 s each on
   average. With EN in, the run at tt with VREF for 1.25 V stopped at
   276 us with "timestep too small" in the clean-clone CI run at commit
   21db0d9 (200 ns cap), and the run for 1.15 V at 277.7 us in the one at
   4d80110 (100 ns cap), both as VOUT closed on its set point after the
   short. The 1.15 V deck of that run ran to its rejection with the 100 ns
   cap and trtol at the 1 that ngspice sets with XSPICE devices (127 CPU
   s), and also with a 50 ns cap and trtol at 7 (142 s); so the bench sets
   no trtol of its own and keeps the 100 ns cap. That deck set ran at tt
   and ss_cold for 1.20 and 1.25 V gave the words 127 and 33 in 124 to
   144 CPU s a run. The sine clock keeps most of the saving.

   Every operating point of the trim and accuracy runs at tt failed its 100
   plain Newton iterations from the nodesets and went on to gmin stepping
   (900 to 1800 iterations), so both decks set ``noopiter``. The trim bench
   sweeps COND in steps of 0.04 instead of 0.02. Its point at 3.6 V and no
   load moved by about 1 uV, within the solver's tolerance, and
   trimmed_err_max_mv by 1.1 to 1.6 uV. The accuracy bench steps the load in
   5 mA instead of 1 mA. In every run at tt the extremes of the 42 points
   were among the ten that remain, and no point of either bench fell back to
   gmin stepping.

   Four ways did not hold. XSPICE's d_osc as a digital clock stopped the
   status run with "timestep too small" at 47.5 us, the first change of the
   test step. A DC sweep of whole trim codes fell back to gmin stepping at
   most codes, also with itl2 = 300. COND steps of 0.05 sent one point of 11
   of the 21 trim runs at tt back to gmin stepping (at 105 C in sample 3),
   and steps of 0.1, 0.25 and 0.5 three points of sample 1. Source stepping
   in place of gmin stepping found the unstarted state, with VOUT at 0.19 V.

Retention regulator
-------------------

weldo_ret's follower is one hv NMOS device of 40 fingers of 10 um at
L = 0.45 um, with VRET at 1.20 V and the body at VSS. Its gate, from a DC
sweep of the device alone at each corner with VIN at the corner's value:

.. list-table::
   :header-rows: 1

   * - Corner
     - VG at 10 uA
     - VG at 1 mA
     - VG - VRET change, 10 uA to 1 mA
     - gm at 2 uA (20 um device)
   * - tt (3.3 V)
     - 1.911 V
     - 2.118 V
     - 0.208 V
     - 57.0 uS
   * - ss_cold (3.0 V)
     - 2.041 V
     - 2.219 V
     - 0.179 V
     - 70.5 uS
   * - ff_hot (3.6 V)
     - 1.765 V
     - 2.011 V
     - 0.246 V
     - 46.3 uS

At 1 mA and ss_cold the gate sits 0.78 V below VIN. A 100 um device (ten
fingers) moves by 0.27 to 0.35 V over the same load range, and a 1200 um one
gained nothing in the idealised step runs (96 against 91 mV of undershoot at
ff_hot with 100 pF), as its gate takes more of the twins' charge. At no load
the follower carries the divider's 1.5 uA and stage 1's 0.17 uA, so with
1.05 nF its output pole is near 6 kHz at ff_hot, 7 kHz at tt and 9 kHz at
ss_cold (gm of the 20 um device at 2 uA, scaled to 1.67 uA as weak inversion
allows). A loop that crossed below that pole would hold VG
still through a 1 us step, and the follower alone would let VRET fall by the
full Vgs change above.

The transient path is a pair of capacitive twins. CUP and CDN (0.35 pF each)
turn a change of VRET into a current, which a 10:1 copy multiplies onto Y,
and Y reaches VG through CC (6 pF). Against VG's 1 pF and the pass gate, the
twins act as a proportional path from VRET to VG beside the amplifier's
integral one, so the loop is a PI controller. Two real poles with a flat gain K keep at least
180 - 2 atan(sqrt(K - 1)) degrees wherever they lie, which is why the
twins' gain is held to a few and the twins run at 42 nA a diode with 0.44 uA
copies. Every figure of this section and the next was measured with ad hoc
decks at tt, ss_cold and ff_hot around idealised blocks (an ideal
integrator for the amplifier) or around the netlists, then with ``signoff
sim signoff/weldo_ret.toml BENCH --corner C``.

Failures and fixes in weldo_ret
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sense-following buffer latched
   The first cut followed weldo: an hv PMOS buffer onto VG whose pull-up
   grew with a 1:40 sense copy of the follower, mirrored 4:1 into the
   buffer. With the loop idealised, VRET went into a relaxation oscillation
   of 0.4 to 0.75 V peak to peak at 1 mA and 1 nF at every corner. The buffer's and the follower's subthreshold slopes are alike,
   so the positive loop through the sense copy reaches a gain of one as the
   copy's share of the pull-up grows. At 16:1 it stayed stable, but the
   undershoot was 85 to 128 mV over the corners against 141 to 211 mV with
   no transient path. The buffer was dropped and the amplifier drives VG.

Twins on VG lost the operating point
   Fed straight into VG, the twins' copies (0.2 uA each in that run) differ
   by some percent, and only the amplifier's transconductance holds VG's DC
   balance. In the idealised runs VRET sat 17 mV low with 3 uS and 0.1 uA
   copies, and 94 to 178 mV low with 0.4 uS and 0.2 uA copies. Y now reaches VG through CC and rests near VRET through RY
   (4 Mohm), so the copies' difference (28 nA at tt) flows into VRET and
   never into VG.

Twins' gain against phase margin
   In the idealised runs with 0.5 pF twins, 10 nA diodes and 1.5 pF at VG,
   the undershoot was 63 to 118 mV and the phase margin 43 degrees at
   ff_hot, no load and 100 pF. With 3 pF at VG the margin rose to 58 degrees
   and the undershoot to 137 mV. Diodes at 40 nA with 0.35 pF twins gave at
   least 61 degrees and at most 84 mV, since it is the diode's own pole that
   lags the step. The twins run at the bias's 42 nA, with 1 pF at VG.

VIN ramp through the pull-up twin
   CUP first took charge from the drain of a PMOS diode at VIN. The 10 us
   VIN ramp moved that node with VIN, so CUP, with some 0.2 V/us across it,
   fed the diode about 0.1 uA and its copy about 1 uA into Y (estimated
   from CUP and the copy ratio). Y rose by 1.2 V at tt, and VRET peaked at 1.43 V at ff_hot with
   100 pF. CUP now draws on the source of MUC, an hv NMOS whose gate sits two
   diodes above VSS, and MUC's drain current is copied from VIN; Y is also
   clamped to VRET within a diode drop. The peak is 1.25 V at ff_hot.

Start-up kick stopped too early
   A detector on VRET ended the start-up kick near 0.6 V, and at ss_cold
   VRET stalled near 0.85 V for some 40 us while VG crept up, and was not
   settled 100 us after the ramp. Half copies of both stage-1
   loads ended the kick as soon as the tail ran, which left stage 1's 0.17 uA
   to slew VG and CC, still too slow. The kick now ends only when DR carries
   about 40 nA, that is once the pair steers part of the tail to VREF's side
   close to the set point, and VRET settles at every corner.

Common-gate twin cost phase margin
   The common-gate pull-up twin adds the pole of its PMOS diode with the
   gates of its 10:1 copy. With 2 um by 2 um copies the margin fell to 35
   degrees at 1 nF and 0.1 mA. Copies of 1 um by 1 um and twins of 0.35 pF
   instead of 0.5 pF bring it to 50 degrees at worst (ff_hot, 1 nF, 1 mA),
   and the steps stay at 47 to 64 mV.

Twins' rest current
   The twins draw about 0.52 uA from VIN at rest (the pull-up copy's
   0.44 uA, which the pull-down copy returns to VSS, and two 42 nA diodes,
   from the operating point at tt), nothing from VRET, and none of it
   reaches VG. With a quarter of that current (``signoff sim
   signoff/weldo_ret.toml ret_load_step`` and ret_loop_gain at tt and ff_hot
   on a copy with the three bias outputs at 0.5 um) the phase margin held at
   50 degrees, but the steps reached 80 to 89 mV against at most 64 mV, so
   the bias's full 42 nA stays and the quiescent current is 2.5 uA at tt
   against the 5 uA budget.

Loop-gain bench lost its operating point
   ngspice drops the vectors of the operating-point plot once the AC
   analysis runs, so the bench's first guard failed with "vector vret0 is
   not available". The guard's values go into a vector made before the
   operating point, as in weldo's loop-gain bench.

Special runs
------------

EN start at the trim end codes
   ``make trim_ends`` also runs the EN start rows at codes -16 and +15 at
   every corner, with VREF scaled as for start-up (the retention regulator
   on the board follows the same VREF). The two en_start calls of the target
   were run alone at commit d3e733c (``signoff sim signoff/weldo.toml
   en_start --corner tt,ss_cold,ff_hot --at trim=-16 --at vref_scale=1.035``
   and the same at ``trim=15 --at vref_scale=0.9672``), 7 min 8 s on 2 cores
   (11 CPU minutes), and every row is met:

   .. list-table::
      :header-rows: 1

      * - Figure, worse of 0.47 and 1 uF
        - Code
        - tt
        - ss_cold
        - ff_hot
      * - en_start_peak
        - -16 / +15
        - 53.1 / 49.6 mA
        - 47.9 / 44.8 mA
        - 61.6 / 58.1 mA
      * - en_start_excess
        - -16 / +15
        - 0 / 0 us
        - 0 / 0 us
        - 0.155 / 0 us
      * - en_start_overshoot
        - -16 / +15
        - 1.200 / 1.199 V
        - 1.200 / 1.200 V
        - 1.201 / 1.201 V
      * - en_start_settles
        - -16 / +15
        - 0.60 / 0.85 mV
        - 0.58 / 1.01 mV
        - 0.85 / 0.78 mV
      * - en_off_ua
        - -16 / +15
        - 0.0036 / 0.0036 uA
        - 0.0026 / 0.0026 uA
        - 0.048 / 0.048 uA

VRET disturbance at weldo_ret's tolerances
   ret_disturb_mv runs in signoff/weldo.toml with weldo's abstol of 100 pA
   and vntol of 10 uV. The same bench was run once at ss_cold, where
   weldo_ret's currents are smallest, with weldo_ret's abstol of 1 pA and
   vntol of 1 uV (a copy of signoff/weldo.toml with only its [spice] options
   changed, ``signoff sim build/exp/weldo_rettol.toml ret_disturb --corner
   ss_cold``, at commit d3e733c's netlists) beside ``signoff sim
   signoff/weldo.toml ret_disturb --corner ss_cold``. VRET before EN read
   1.1971 and 1.1969 V, and the moves in mV were:

   .. list-table::
      :header-rows: 1

      * - Event
        - abstol 100 pA
        - abstol 1 pA
      * - EN rises (start into 1 uF)
        - 0.834
        - 0.689
      * - 0.1 to 20 mA and back
        - 1.006
        - 0.851
      * - 10 mohm short and release
        - 1.283
        - 1.133
      * - EN falls
        - 0.734
        - 0.583
      * - ret_disturb_mv
        - 1.283
        - 1.133

   Both settings agree within 0.16 mV, so the row stays in
   signoff/weldo.toml at weldo's tolerances, where a run takes 77 s in
   place of 297 s.

Trim end codes
   ``make trim_ends`` runs the locked stability, PSR and start-up rows at
   trim codes -16 and +15 at every corner, the start-up with VDDD at 0 V at
   code +15 (CI runs it at -16; with VDDD at 0 V the trim sources hold every
   bit at 0 V, so both codes give one circuit), and the status sequence with
   its three rows at both codes at tt. Start-up and status scale VREF so
   that VOUT targets 1.20 V (1.035 at -16, 0.9672 at +15), and the
   start-ups end at 200 us. The sweep took 22 min 52 s on 8 cores (82 CPU
   minutes), so CI leaves it out. Every row is met in the run at commit 7289c7c:

   .. list-table::
      :header-rows: 1

      * - Figure, worst at each corner
        - Code
        - tt
        - ss_cold
        - ff_hot
      * - phase_margin, 0.47 and 1 uF, 0 to 20 mA
        - -16 / +15
        - 57.8 / 60.7 deg
        - 57.7 / 60.4 deg
        - 61.3 / 63.4 deg
      * - psr_1ma
        - -16 / +15
        - 64.52 / 63.21 dB
        - 66.71 / 64.59 dB
        - 60.33 / 59.85 dB
      * - psr_20ma
        - -16 / +15
        - 62.19 / 60.69 dB
        - 63.28 / 60.77 dB
        - 58.83 / 58.00 dB
      * - startup_overshoot
        - -16 / +15
        - 1.200 / 1.200 V
        - 1.200 / 1.200 V
        - 1.201 / 1.201 V
      * - startup_settles
        - -16 / +15
        - 0.06 / 0.26 mV
        - 0.11 / 0.51 mV
        - 1.52 / 1.56 mV
      * - bias_startup
        - -16 / +15
        - 10.8 / 10.7 us
        - 15.6 / 15.5 us
        - 17.6 / 16.3 us
      * - startup_overshoot_vddd_absent, startup_settles_vddd_absent
        - +15
        - 1.200 V, 0.16 mV
        - 1.200 V, 0.32 mV
        - 1.201 V, 1.59 mV
      * - status_accepts_1v20, status_rejects_1v15, status_rejects_1v25
        - -16 / +15
        - accepted, rejected, rejected at both codes
        -
        -

   The worst phase margin, 57.7 degrees at ss_cold, 0.47 uF and 20 mA with
   code -16 (the highest tap, TP31), lies 1.8 degrees below the untrimmed
   worst of 59.5 degrees. The PSR stretch
   aims of 60 dB miss at ff_hot as they do untrimmed (59.85 dB at 1 mA and
   58.00 dB at 20 mA at code +15); the stretch rows gate nothing.


Crossing runs
   ``make crossings`` runs the shortest bench of each block once at four
   corners that cross the specification's ranges: ss_cold_high (ss, -40 C,
   VIN 3.6 V, wcs passives), ff_hot_low (ff, 105 C, VIN 3.0 V, bcs
   passives), ss_bcs (ss, -40 C, 3.0 V, bcs passives) and ff_wcs (ff, 105 C,
   3.6 V, wcs passives). The benches run without mismatch and at their
   default parameters (1 uF, 20 mA for loop_gain). Every figure stays inside
   its row, so no block needed mending and no crossing row was added.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold_high
        - ff_hot_low
        - ss_bcs
        - ff_wcs
      * - pass_gate headroom at 20 mA (V)
        - 1.208
        - 0.744
        - 0.597
        - 1.355
      * - psr_1ma_db, psr_20ma_db
        - 70.0, 64.1
        - 68.8, 64.9
        - 69.5, 65.8
        - 70.7, 66.5
      * - bias_line_pct_per_v
        - 0.016
        - 0.011
        - 0.017
        - 0.009
      * - pm_deg (1 uF, 20 mA)
        - 87.2
        - 78.6
        - 85.1
        - 86.8
      * - delta_mv (load regulation)
        - 2.75
        - 2.79
        - 2.08
        - 3.21
      * - ishort_ma, ripple_pct
        - 36.8, 7e-5
        - 43.8, 4e-8
        - 44.9, 3e-6
        - 35.9, 4e-7
      * - vout_close_peak_v, recovery_ripple_pct
        - 1.201, 0.73
        - 1.196, 0.23
        - 1.203, 0.07
        - 1.195, 1.39
      * - vout_peak_v, settle_error_mv, bias_settle_us
        - 1.203, 3.2, 10.1
        - 1.199, 1.0, 10.1
        - 1.204, 3.9, 10.1
        - 1.198, 1.4, 9.8
      * - trip_lo_offset_mv, trip_hi_offset_mv
        - 0.09, -0.09
        - 0.08, -0.08
        - 0.09, -0.09
        - 0.08, -0.08

   The lowest headroom is at ss_bcs, where low-resistance passives do not
   help the pass device, and the short-circuit current spans 35.9 mA
   (ff_wcs, RS high) to 44.9 mA (ss_bcs, RS low), inside 30 to 60 mA.

Open VREF (DR-6)
   ``signoff sim signoff/weldo.toml startup --corner tt --at rref=1e12``
   leaves VREF open. The internal pull-down holds VREF at 6 to 10 uV. VOUT
   rises with the ramp while weldo_startup holds n1 low, peaks at 0.69 V
   (0.47 uF) and 0.48 V (1 uF), and is falling through 0.65 V and 0.47 V at
   1 ms. No lv device sees more than VOUT. With the larger input pair and the
   drawn bias the same run at tt holds VREF under 1 uV and VOUT peaks at
   0.147 V (0.47 uF) and 0.070 V (1 uF); at ff_hot VREF stays under 2.4 uV
   and VOUT under 0.085 V.

VDDD at 0 V (DR-10)
   ``signoff sim signoff/weldo.toml startup --corner tt --at vddd=0`` and the
   same for ``quiescent`` hold VDDD at 0 V through 1 ohm. Start-up is the same
   as with VDDD at 1.2 V (peak 1.2018 V, error 2.0 mV at 1 ms) and the
   quiescent current is 94.6 uA, so the test block stays off.

Status at 0.47 uF (DR-4)
   ``signoff sim signoff/weldo.toml status --corner tt --at cout=0.47u``
   runs the status bench with 0.47 uF. The status word is 127 (accepted) with
   VREF set for 1.20 V, and 33 (rejected, only the disabled-flag and short
   steps pass) for 1.15 V and 1.25 V, the same as with 1 uF.

Datasheet plots
---------------

The transient plots in doc/plots (load_step.png, startup.png,
short_recovery.png and status.png) are generated files, written by ``make
plots``, which runs ``doc/datasheet_plots.py``. Each bench is run at tt by
``signoff sim`` into build/plots/BENCH with weldo_ea and weldo_divider
extracted, and the deck that signoff assembled is then run again by ngspice
in its own folder with a ``wrdata`` of the plotted vectors. The benches save
only the vectors of their figures, so the copy also carries a ``save`` line of
its own, which ngspice adds to the bench's. The target took 472 s on two
cores. No row is judged there, which is left to ``signoff run``.

The current plots show the VIN current, which is the pass device's current
plus the quiescent current (0.10 mA at 1 mA of load, 0.83 mA in the settled
short). As the external short closes, the VIN current rises to 1.03 A at
6.2 us and stays above 100 mA for 1.7 us before the limit holds it at
40.9 mA. The short_circuit figures are taken from 40 to 60 us and do not
see this peak.

Mismatch runs of the short-circuit bench
   The first run of short_circuit took 4 minutes, because the bench's
   sampled rows added 20 mismatch runs. The script passes ``--samples 0``.

Three status runs
   The status rows ask for VREF at 1.15, 1.20 and 1.25 V, so ``signoff sim``
   ran the bench three times (7 minutes on one core). The script passes
   ``--at vout_target=1.2``, which leaves the two rejecting rows unmet and
   the exit code at 1. The script therefore stops only when a deck is
   missing or its own ngspice run fails.

Short current hid the limit
   The short's own current, i(vshort), carries the discharge of COUT through
   the 100 S short, about 20 A at its peak, and the limit was a flat line at
   zero. The plot shows the VIN current instead, on a scale of 160 mA with
   the peak written beside it. The recovery bench's short lies inside the
   test block, so the VIN current is the only one there too.

Window out of sight
   On a 0 to 1.3 V scale the 60 mV window was two lines at the top of the
   status plot. The VOUT panel now spans 1.10 to 1.30 V and gives VOUT's
   lowest value in the short as text.

No plotting library
   /usr/bin/python3 had no matplotlib. Debian's python3-matplotlib is
   installed by .ci/run beside the other packages, and the script names that
   package when the import fails.
