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
3 dB point of each stage with the loop closed at DC. At 0.47 uF and 20 mA the
n1 pole is at 14.1 MHz, N2 at 17.5 MHz and VG at 25.5 MHz, against a
crossover of 3.0 MHz and a phase margin of 86 degrees. The n1 and N2 poles
miss the 20 MHz target of the plan. The margin is met with room, so the
target was not pursued further in the first cut. The divider's feed-forward
capacitor (0.38 pF) is about twice the input pair's gate load, which keeps
VFB/VOUT flat, so no separate VFB pole appears.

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
   1.5 mV at VOUT.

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
   0, so the bench prints accepted and rejected only when DONE is high.

Special runs
------------

Open VREF (DR-6)
   ``signoff sim signoff/weldo.toml startup --corner tt --at rref=1e12``
   leaves VREF open. The internal pull-down holds VREF at 6 to 10 uV. VOUT
   rises with the ramp while weldo_startup holds n1 low, peaks at 0.69 V
   (0.47 uF) and 0.48 V (1 uF), and is falling through 0.65 V and 0.47 V at
   1 ms. No lv device sees more than VOUT.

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
