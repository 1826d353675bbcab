Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each fault below was shown with a worked case at
the worst corner. Later cases from a second reading of the plan are listed as
DR-10 to DR-13, and DR-14 to DR-18 come from a review of the first cut. DR-19
to DR-23 and DR-29 come from a review of the built specification, and DR-24
to DR-28 from a review of the plan for the work beyond it. DR-30 to DR-32
come from a review of the power path, and DR-38, DR-39 and DR-41 from a
review of the later work. The last column names the bench, row or run that
covers the fault in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A stage 2 load from VIN above a cascode lets N2 follow VIN, so PSR at
       100 kHz with 1 uF is near 37 dB and line regulation 9 to 14 mV.
     - high
     - The gain-setting load of N2 (125 kohm of rppd) returns to VSS. N2 is fed
       from VIN only through a cascoded hv PMOS source, and VG only through
       single hv PMOS current sources. The buffer's body is tied to VG.
     - psr_1ma, psr_20ma; the psr bench prints alpha_n2 and alpha_vg;
       output_error rows at 3.0 and 3.6 V
   * - DR-2
     - The limit loop needs a dominant pole near 50 kHz. At N2 it would pull
       the main loop's N2 pole below crossover; without one the limit rings.
     - high
     - The limit amplifier's output carries 2.4 pF inside weldo_ilim and
       reaches N2 through one hv NMOS drain of about 5 fF.
     - phase_margin (weldo_ilim attached and idle), short_circuit, ilim_stable
   * - DR-3
     - Poles at 12 MHz, 50 dB of gain and 0.47 uF at 20 mA leave 27 to 42
       degrees of margin once the VFB pole and a 20 uA buffer on 6 pF of gate
       are counted.
     - high
     - Stage 1 runs at 24 uA for an n1 pole near 18 MHz, the divider's
       feed-forward capacitor is twice the input pair's gate load, and the
       buffer current follows the load through IBUF.
     - phase_margin at every corner
   * - DR-4
     - The follower cannot sink, so a restart or power-up overshoot bleeds
       away at 25 uA/COUT and an early window check rejects a good part.
     - medium
     - LOAD0 is on during step 0 and as SHORT is released, the recovery check
       is read at 5 mA, start-up error is read 1 ms after the ramp and
       quiescent current 2 ms after it.
     - status rows, startup_settles, quiescent
   * - DR-5
     - A deck whose operating point lands in the zero-current state reports a
       few nA of quiescent current and over 80 dB of PSR, both passing.
     - medium
     - Every bench prints its figures only when VOUT is within 30 mV of
       3 VREF and the VREF pull-down, a copy of the bias current, is above
       50 nA.
     - tests/test_guards.py, which runs the psr and quiescent benches with the
       pass device held off and requires no figure
   * - DR-6
     - An open VREF is pulled toward VOUT by the pair's gate current, and VOUT
       climbs to 2.0 to 2.5 V, over the lv rating.
     - medium
     - weldo_bias sinks about 0.1 uA from VREF. VWLO is pulled up and VWHI
       down inside weldo_window.
     - an open-VREF start-up run, recorded in the design notes (Open VREF)
   * - DR-7
     - A pass device at L = 0.45 um holds 3.6 V in a short at 30 to 60 mA, and
       VG - VOUT can reach 3.4 V at the start of a short.
     - medium
     - Pass and sense devices are drawn at L = 0.6 um. Three hv diodes clamp
       VG - VOUT below 3.0 V at 100 uA.
     - short_circuit; ``make swsoa`` (ff_hot, VIN 3.6 V). The kit's model
       flags every hv device that spans VIN, with VDS, VGS or VGD up to the
       3.6 V supply against its 3.0 V, and drain or source to bulk above its
       1.6 V, in the short circuit (214 items), start-up (220) and status
       (290). These follow from the specified VIN range on devices that the
       kit rates for 3.3 V, and are recorded, not mended. The model also
       reported 1.63 V across stage 2's lv common-source device in the short
       and up to 3.1 V on the lv ILIM_OK driver in start-up, but the saved
       waveforms hold HOLD below 0.26 V and ILIM_SHIFT below 1.32 V, so those
       reports came from Newton iterates, which the model checks as well. No
       lv device exceeds its rating.
   * - DR-8
     - Every systematic error of the limit pushes it up, and ff_hot with
       mismatch reaches 56 to 61 mA.
     - medium
     - A local loop in weldo_ilim holds the sense drain a few hundred mV
       below VIN, the limit is centred at 40 mA, and the pass device is split into
       15 instances so that its ratio to the sense finger stays 1:150.
     - short_circuit, short_circuit_3sigma
   * - DR-9
     - A window flag stuck at its passing level is never exercised.
     - low
     - Step 0 requires all three flags low with TEST_EN low, and step 5
       requires WIN_LO_OK low beside ILIM_OK high. A WIN_HI_OK comparator
       stuck high is still not caught and the finding stands. Only VOUT
       above VWHI exercises it, and the follower cannot sink current, so
       that step would need a current source into VOUT inside the IP, which
       the microcontroller's core would see above 1.23 V. A tester can still
       catch it by raising VREF by 4 % for a second run, which must then be
       rejected (status_rejects_1v25 shows that rejection).
     - logic_bench (stuck-flag cases, and the planted fault
       seq_short_step_condition), status rows
   * - DR-10
     - With VDDD absent, the gates of the short and load switches float and
       the TEST_EN shifter has no valid input.
     - medium
     - Every switch gate has a rhigh pull-down to VSS and TEST_EN a 1 Mohm
       pull-down inside weldo_window, so the test block stays off.
     - the window bench (flags_vddd_absent_max_v, iin_vddd_absent_na), and
       start-up and quiescent runs of the whole circuit with VDDD at 0 V
       (design notes)
   * - DR-11
     - A current-limit flag that reads high at normal load, with no limit at
       all, passes the test sequence.
     - medium
     - STATUS[1] to STATUS[4] and STATUS[6] require ILIM_OK low.
     - logic_bench, case ILIM_OK stuck high
   * - DR-12
     - A 40 mV power-up overshoot on 1 uF is still above VWHI at step 1 and
       rejects a good part.
     - medium
     - LOAD0 is on during step 0 with TEST_EN low, so 5 mA removes the
       overshoot before step 1.
     - logic_bench (load codes of every step), status rows
   * - DR-13
     - Load regulation and model agreement had only an upper bound on a
       figure of undefined sign, so a 25 mV drop read as -25 mV and passed.
     - medium
     - delta_mv is the absolute change of VOUT from 0 to 20 mA. The model's
       psr_error_db is the larger absolute difference at 1 and 20 mA.
     - load_regulation, model_psr_agreement; tests/test_model.py picks the
       larger difference with unequal values in both orders
   * - DR-14
     - PSR is set by the bias. The uncascoded beta multiplier's outputs move
       by 6 to 10 %/V with VIN, the stage 2 source copies IB_DRV 9:1 into N2,
       and PSR is flat at 48 to 57 dB from 10 Hz to 1 MHz (48.0 dB at
       100 kHz, 20 mA, ss_cold).
     - high
     - Both bias mirrors and every output are cascoded, so each output moves
       by 0.05 %/V or less from 3.0 to 3.6 V. IB_DRV takes its gate through a
       1 Mohm, 2.4 pF filter, because the core still ripples by 3 %/V at
       100 kHz. PSR at 100 kHz is 62.5 to 70.0 dB at 1 and 20 mA on the
       schematic, with weldo_ea unchanged.
     - psr rows and stretch rows; the psr bench prints bias_line_pct_per_v,
       psr_1khz_db and psr_1mhz_db; make psr_sweep (design notes)
   * - DR-15
     - The limit loop rings at about 11 MHz while VOUT recovers from the
       test short (ISENSE 0.35 V peak to peak in the status run at tt), and
       one mismatch sample at tt rings at 12 MHz in a settled short (10.2 %
       ripple).
     - medium
     - The ringing loop is the sense-drain cascode loop in weldo_ilim: the
       cascode drives MIRROR_GATE, whose supply device drives ISENSE back, with
       a high-impedance pole at each node. A 0.25 pF MIM capacitor from
       MIRROR_GATE to ISENSE splits the two poles.
     - recovery_ripple (recovery bench, every corner),
       short_ripple_mismatch (20 samples, every corner), ilim_stable, status
       rows
   * - DR-16
     - VOUT rings to 1.32 V for about a nanosecond at the step that closes the
       short. The recovery bench shows that the four load units opening with
       1 ns gate edges cause it (1.316 V at tt with the short switch already
       slowed), through the ESL of COUT.
     - low
     - The short switch closes through 110 kohm of rhigh (gate edge 74 to
       152 ns) and opens at full speed. Each load switch has 200 kohm of rhigh
       in its gate (edges near 50 ns). The gate pull-downs sit on the driver
       side of these resistors.
     - short_closing_peak (recovery bench, every corner)
   * - DR-17
     - Output noise is 74 to 91 uV rms from 10 Hz to 100 kHz, high for a core
       supply, and the bias path of DR-14 was suspected.
     - medium
     - None in the bias. The noise bench lists the largest sources: stage 1
       gives 69 to 87 uV (input pair flicker noise first, then its mirror)
       and the bias 9 to 19 uV, so the 50 uV aim needs a larger input pair
       and mirror in stage 1.
     - the noise bench (make noise), design notes
   * - DR-18
     - Operating points of the accuracy and short-circuit benches found only
       through ngspice's transient fallback. The fallback stops before COUT
       settles, and one such state held VOUT at 1.123 V with 36 mA still
       charging COUT, or passed a wrong error inside the 30 mV guard.
     - low
     - Every whole-circuit bench but accuracy sets nodesets on HOLD, the
       limit amplifier's output and RS besides VOUT, VG and N2. Accuracy
       keeps its first nodesets, because the first point of its dc sweep did
       not take the new ones. With the cascoded bias, none of the 364 runs of
       a whole signoff run fell back to a transient operating point or even
       failed gmin stepping.
     - the notes of the signoff run; the run logs (no "Transient op")
   * - DR-19
     - An external 10 mohm short of VOUT draws about 1 A from VIN for
       1.6 us at tt, because stage 1 loses its supply, stage 2 drives VG to
       full scale and the limit amplifier slews its 2.4 pF at 1 uA. No row
       saw it, because short_circuit reads the settled current.
     - high
     - A fast path in weldo_ilim pulls VG down from the sense current. A
       second pair compares the tap RS_FAST, at 1/1.1 of RS, with VREF, its
       output FAST integrates the excess and drives a pull-down on VG, and a
       kick from ISENSE charges FAST while the sense drain is pulled below
       its cascode level. Design notes, Fast current-limit path.
     - hard_short_peak and hard_short_excess at every corner, 0 and 20 mA,
       0.47 and 1 uF (at most 108.1 mA and 0.339 us, ss_cold, 20 mA); the fault ilim_kick_gate_on_source
   * - DR-20
     - The drawn amplifier was a strip of about 900 um by 60 um (53,164
       um2), because its two long resistors were straight bars and its
       filter capacitor sat at the far end. The two drawn cells added their
       resistor marker layers by two different steps.
     - medium
     - weldo_ea is redrawn for the new sizes at 102.6 um by 110 um: XRG,
       XRL and XRF are folded into series segments beside the devices they
       serve and the filter capacitor lies over the buffer's bias devices.
       Every drawn cell goes through one make step that adds the marker
       layers, and the scripts share layout/primitives.tcl.
     - ea_area in signoff/weldo_ea.toml (11,224 um2, at most 15,000); DRC
       and LVS of every drawn cell; ea_offset
   * - DR-21
     - The drawn cells' rows (ea_offset, divider_ratio) named no corners, so
       they ran at tt only, and the ss_cold and ff_hot corners with wcs and
       bcs resistors were never simulated on the extracted cells.
     - low
     - Both rows name tt, ss_cold and ff_hot. divider_ratio says in its
       reason that its bench drives VOUT from its own source, so the
       corner's VIN reaches nothing.
     - ea_offset and divider_ratio at every corner, 20 samples
       (divider_ratio -0.067 to +0.070 % at 3 sigma over the corners, the
       divider with its trim taps)
   * - DR-22
     - Output noise was 70 to 87 uV rms from 10 Hz to 100 kHz, the flicker
       noise of stage 1's pair and mirror, and a 40 um pair alone cut the
       phase margin to 34.5 degrees.
     - medium
     - The pair is 64 um by 2 um (128 um2 a side) and the mirror 7.5 um by
       8 um near 0.25 V of overdrive. XRG (rppd, about 380 kohm) across the
       mirror sets stage 1's gain, so the larger pair does not raise the
       crossover, and the feed-forward capacitor stays at 16 um. The noise
       is 38.6 to 48.6 uV at every corner and load, under the 50 uV aim.
       Design notes, Output noise.
     - ``make noise`` (before and after in the design notes); the model's
       noise figure; phase_margin at every corner (64.3 degrees at ss_cold,
       0.47 uF and 20 mA, from ``signoff sim signoff/weldo.toml loop_gain
       --corner ss_cold``)
   * - DR-23
     - With 1 uF, a start-up into 60 ohm reaches 1.17 V in 41 to 51 us,
       because the limit holds during start-up and the charge current is
       the limit less the load. No document stated it.
     - low
     - The startup bench prints startup_time_us, the time from the start of
       the ramp to 1.17 V, and takes a load resistor. The datasheet gives the
       loaded start-up time from that run.
     - ``signoff sim signoff/weldo.toml startup --at rload=60 --at cout=1u``
       (43.0 to 54.9 us with 1 uF), datasheet
   * - DR-24
     - weldo_ret cannot answer a 10 uA to 1 mA step in 1 us with its loop
       alone. At no load its follower's output pole with 1 nF sits near 6 to
       9 kHz, a 45 degree loop crosses below it, VG stands still through the
       step, and VRET falls until the follower carries 1 mA at a fixed VG,
       116 to 188 mV, and rises as much on the release.
     - high
     - A transient path that draws no current from its own signal at rest:
       capacitive twins. CUP and CDN (0.35 pF) turn a dip or a rise of VRET
       into a current through a common-gate pull-up side and a diode
       pull-down side, 10:1 copies move Y, and Y reaches VG through CC
       (6 pF), so the twins' rest currents (0.44 uA each) never reach VG's DC
       balance. The amplifier integrates, the twins add a proportional path,
       and the loop is a PI controller with the margin measured with the
       twins in. The 100 mV targets stay. Design notes, Retention regulator.
     - ret_undershoot_mv and ret_overshoot_mv at 100 pF and 1 nF at every
       corner; ret_phase_margin at 0, 0.1 and 1 mA with 100 pF and 1 nF at
       every corner, the loop opened where the divider and the twins sense
       VRET; the planted fault ret_cc_to_vret
   * - DR-25
     - The trim tree can leave VFB with no DC path. Driven from VDDD, an
       absent VDDD turns every switch off and VFB floats. Driven from VOUT,
       the switches cannot pass a 0.3 V tap below about 0.85 V of VOUT, so
       during start-up and after the short VFB would follow the feed-forward
       capacitor to 0.6 to 0.9 of VOUT and stage 1 would wake above its set
       point.
     - high
     - The decoder and the switch drivers run from VOUT, and the TRIM inputs
       reach gates and pull-downs only, so an absent VDDD reads 00000. A
       7.6 Mohm rhigh bleed ties the nominal tap TP15 to VFB, and the
       feed-forward capacitor goes to TP15, where the string holds it.
       Positive codes lower the tap. The bleed compresses the range by about
       0.03 % of itself. Design notes, Trim DAC.
     - startup_overshoot_vddd_absent and startup_settles_vddd_absent at
       every corner in CI (1.201 V and 1.59 mV at worst, ff_hot); ``make
       trim_ends`` for the phase margin, PSR and start-up rows at codes -16
       and +15 at every corner and the status sequence at both codes at tt
       (design notes, Trim end codes)
   * - DR-26
     - Start-up charges COUT at the limit with stage 1 dead, so a rule that
       kept the start-up path off VG while the limit acts would leave stage
       2's input undriven and could stall start-up.
     - medium
     - weldo_startup keeps holding stage 2's input low while VOUT is below
       about 0.8 V, as before. The fast path and the limit loop bound VG in
       start-up, EN start and short alike. With EN, weldo_startup holds VG
       at VSS until EN is high and a copy of the start-up current shows the
       bias at about half its value (design notes, EN and its modes).
     - startup_overshoot, startup_settles, bias_startup; hard_short rows;
       en_start_peak, en_start_excess, en_start_overshoot and
       en_start_settles with 0.47 and 1 uF at every corner, with weldo_ret
       on the board; ret_disturb_mv
   * - DR-27
     - The fast path's threshold has a window of about 1.05 to 1.16 times
       the settled limit. Below it the path acts on the limit's own ripple,
       above it the path lets more than 60 mA through while the sense drain
       reads low.
     - medium
     - The threshold is the tap RS_FAST of the limit's own resistor,
       compared with VREF, so both thresholds read one copy of the sense
       current. VREF reaches the pair through 1 Mohm and 1 pF.
     - fast_threshold_ratio, 20 samples at every corner (1.069 to 1.144 at 3 sigma)
   * - DR-28
     - A +-8 % pass-to-sense ratio row with the sense drain 0.26 V below VIN
       is used up by the schematic alone, and a sense finger drawn inside one
       large multi-finger device brings back the finger-count error.
     - medium
     - The block's row holds both drains at VIN. The pass device is drawn as
       the schematic's 15 devices of ten fingers with the sense finger
       between the seventh and eighth and two dummy fingers at each end of
       the row. Magic extracts 150 single-finger devices, each with its own
       mismatch.
     - pass_ratio_error_pct, 20 samples at every corner (-3.80 % at 3 sigma, ss_cold);
       short_circuit_3sigma on the extracted pass device
   * - DR-29
     - With all corners named, ea_offset missed: with the bench's fixed
       2 uA bias the mean moved by +1.45 and -3.24 mV over corners, and fed
       from weldo_bias by +0.65 and -0.69 mV, and the row read +3.57 mV at
       ss_cold and -3.45 mV at ff_hot against +-3.3 mV.
     - medium
     - The bench is fed from the drawn weldo_bias and closed around the
       drawn pass device. Stage 2's common-source device is 2 um long at the
       mirror's current density, and its source (12.5:1 of IB_DRV) is large
       beside the load's current, so HOLD follows D1 at every corner. The
       pair and mirror are those of DR-22. weldo_bias is drawn so that the
       block's configuration can judge the row on layouts alone.
     - ea_offset, 20 samples at every corner (-2.19/+0.62, -2.22/+0.68 and
       -1.80/+1.03 mV at tt, ss_cold and ff_hot, CI run); once outside CI with
       100 samples, before the bias's shield routing, ``signoff sim signoff/weldo_ea.toml ea_offset --samples 100
       --corner tt,ss_cold,ff_hot`` (-2.32/+1.08, -2.39/+1.17 and
       -1.97/+1.52 mV)
   * - DR-30
     - A 2 ns load edge from 0.1 to 20 mA with 0.47 uF lifts FAST to about
       0.3 V, since the sense drain lags the pass current on such an edge,
       and nothing guarded the margin to the pull-down's threshold.
     - low
     - A bench steps the load in 2 ns from 0 and from 0.1 mA to 20 mA with
       0.47 and 1 uF and prints the undershoot and FAST's peak. The lowest
       point falls 0.12 ns into the edge, where the capacitor's 0.5 nH rings
       with VOUT's few pF, so it is the same with both capacitors; a 20 ps
       step cap moved it by less than 1 uV at tt. EN left FAST's peak where
       it was, so the fast path's window (1.05 to 1.16) stands.
     - edge_undershoot at every corner (at most 20 mV); FAST's peak printed
       beside it
   * - DR-31
     - PSR from 10 Hz to 10 MHz had been swept only at 20 mA with 1 uF, and
       with 0.47 uF its lowest point falls well below the 100 kHz figure.
     - medium
     - The datasheet shows PSR from 10 Hz to 10 MHz at 1 and 20 mA with 0.47
       and 1 uF at every corner, with the lowest point of each curve and the
       run behind it. The floor between 1 and 5 MHz at 20 mA is repaired in
       the pass that damps VG (DR-33).
     - ``make psr_curves`` (doc/psr_curves.rst and its three plots)
   * - DR-32
     - The datasheet's transient plots predated the fast path and the drawn
       pass device.
     - low
     - ``make plots`` was run again with EN in, and each plot names its
       corner and the blocks drawn.
     - ``make plots``; doc/plots
   * - DR-38
     - CI's budget was spent: 182 CPU minutes on a clean clone before EN and
       its rows.
     - medium
     - Open. The status bench's clock is a sine, the trim and accuracy
       decks skip plain Newton and sweep coarser, and the EN start caps its
       step at 100 ns in place of 10 ns (design notes, CI time of the
       status, trim and accuracy benches). With the EN start, VRET
       disturbance and 2 ns edge rows added, the clean-clone run at commit
       d0139f0 took 161 CPU minutes and 1346 s: the wall time holds, the
       CPU budget is still 11 minutes over.
     - CI's CPU minutes and wall time in the README
   * - DR-39
     - ret_disturb_mv in signoff/weldo.toml runs at weldo's abstol of
       100 pA, which resolves weldo_ret's 20 nA kick units and 3 nA balance at
       VG to only a few percent.
     - medium
     - One run at ss_cold with weldo_ret's tolerances (abstol 1 pA, vntol
       1 uV) gave the same VRET figures within 0.16 mV (design notes, VRET
       disturbance at weldo_ret's tolerances), so the row stays in
       signoff/weldo.toml.
     - ret_disturb_mv at every corner; the recorded comparison run
   * - DR-41
     - The short-circuit bench's 100 ns step cap stalled at the short's
       onset ("timestep too small" at 5 us, node vin) for one mismatch draw
       in 120 (ss_cold, 40 samples of seed 7).
     - medium
     - The short's 100 ns ramp to 100 S has a breakpoint every 20 ns on the
       same line, so the onset is crossed in steps of 0.14 to 5.2 ns under
       the same cap; the failing draw runs to 37.547 mA, as with a 20 ns cap,
       and the transient at tt takes the same number of points (design
       notes, Short-circuit onset under the step cap).
     - short_circuit rows; ``signoff sim signoff/weldo.toml short_circuit
       --corner ss_cold --samples 100 --seed 11``: 101 of 101 runs, ishort_ma
       34.27 to 38.65 mA at mean +/- 3 sigma, fast_threshold_ratio 1.064 to
       1.147
