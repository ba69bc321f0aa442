Design review
=============

The architecture was reviewed before any circuit was drawn. The reviewers had only the
requirements and the plan, and each finding below came with a case that fails. A second
reading of the plan added S1 to S3. The table gives each case, its severity, the fix that
the design now carries, the run that covers it and what that run showed.

Unless a row names another run, its result is from CI's run on a clean clone of commit
999254d, recorded in ``runs/signoff.md``: the input stage is the C-only extraction of its
drawn layout, the clock generator's kit cells come from the kit's extracted layout, and the
other leaf cells are xschem schematics with estimated wire loads. "Second draws" means the
five draws of 30 chop samples on the same circuit in ``runs/second_draws.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 15 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - PMOS cascodes outside the choppers turn their Vgs mismatch into an offset that
       nothing removes, 19 to 42 uV for the worst of 8 samples.
     - serious
     - CH2 sits at the first-stage output (o1 to m), so every first-stage device is
       between the choppers.
     - offset row, 8 samples at four corners
     - -8.95 to 14.13 uV over 32 samples; -22.64 to 18.11 uV over the 150 samples of the
       second draws
   * - R2
     - A plain switch at 0.81 V and ss_cold is nearly off (160 kOhm), which adds
       64 nV/rtHz.
     - serious
     - CH1 pairs nfet_03v3_nvt (W/L 6/0.5) with pfet_01v8 (6/0.15).
     - noise bench prints ``ch1_ron_ohm``
     - 331 Ohm at ss_cold, 538 Ohm at ss_hot; noise 22.6 to 33.0 nV/rtHz over the corners
   * - R3
     - Floating Cint plates with an uncascoded buffer give a loop DC gain of about 6
       and no common-mode reference.
     - serious
     - Each side has its own integrating amplifier with Cint in feedback, referred to
       the bridge common mode. A common-mode loop on the integrator outputs sets the
       current-buffer sources. The buffer is cascoded with an LVT PMOS.
     - ripple and pm_rrl rows, ``rrl_settle_us`` from the chop bench
     - 32 of 32 samples at 32.7 to 87.1 dB, settled in 7.7 to 68.4 us; pm_rrl 82.5 deg at
       ff_hot
   * - R4
     - Loop-on and loop-off ripple from two runs could compare two different dies.
     - serious
     - One transient per sample, rrl_en low for 100 us and then high from a PWL source.
     - ripple row
     - both windows come from the same run
   * - R5
     - Reading offset as Vout/100 minus the imbalance turns a 2.5% gain error into
       95 to 125 uV of false offset.
     - serious
     - The chop bench balances the bridge and divides the period-averaged output by 100.
     - offset row, ``test_offset_under_gain_error``
     - test passes within 1 uV
   * - R6
     - reltol of 1e-3 allows about 20 uV of input error and more than the 0.5 mV wake band.
     - serious
     - Halving reltol is checked once at tt against 1 uV of offset and 2 us of wake.
     - ``runs/convergence.md``
     - offset moved by at most 0.13 uV, wake by 0.63 us
   * - R7
     - The suite was estimated at 550 CPU minutes.
     - serious
     - CPU time of each bench recorded against the budget. A 44-cell delay chain in
       the clock generator was cut to 6 cells, which made every transient several
       times faster.
     - ``runs/cpu_time.md``
     - CI in 21.5 minutes of wall time and 150 CPU minutes on 8 cores; single runs were
       over the plan's budget at commit 94998e0 (chop 259 s at ss_cold against 150 s)
   * - R8
     - One leaking switch moves 10 pF by 100 mV in 1 ms at ff_hot.
     - serious
     - Every Cint plate reaches its node through a T-switch whose middle node is held
       at sp or sn while isolated.
     - wake bench prints ``cint_droop_mv``
     - 0.010 to 0.045 mV over 1 ms at the four corners, with 3 mV of emulated offset
   * - R9
     - Whole-period windows quantise the wake figure to 5 us.
     - serious
     - pd falls 100 ns after a clk edge, and wake is read from a one-period sliding
       average with the crossing interpolated.
     - wake row, ``test_settling_exponential_with_ripple``
     - 21.7 to 30.8 us over the corners
   * - R10
     - A sequencer counting the chopper phases freezes in chopping-off, and one
       counting raw clk runs through power-down.
     - serious
     - The clock generator gives ``tick``, stopped by pd and never by chop_en. pd and
       chop_en act through one clock-gate latch. ``espalto_seq`` counts tick, is cleared
       by pd and rst_n without a clock, and takes tm_strobe through two flops.
     - ``seq`` row (Icarus bench around the model: strobe in power-down, strobe during a
       sequence, pd and rst_n in mid-sequence, strobe held across a wake);
       ``signoff/sequencer.toml`` on the transistors
     - 0 failures over 1920 checks; every state of one strobed sequence at its count at
       the four corners on the transistors. The power-down and reset cases run on the
       model only (``sequencer_cases`` in ``signoff/pending``)
   * - R11
     - A Cint plate on the test pad needs a 25 mV triangle to feed a 10 nA load.
     - serious
     - The integrator output, not a plate, reaches atest through a T-switch of
       nfet_01v8 and pfet_01v8.
     - ``seq_atest_error`` row of ``signoff/sequencer.toml``, 10 pF and 10 MOhm on atest
     - atest within 0.026 to 0.785 mV of the integrator output at the four corners
       (ss_cold worst), limit 1 mV
   * - R12
     - The offset budget relied on 30 dB of ripple reduction.
     - serious
     - The ripple loop is designed for 40 dB at the worst sample.
     - ripple and ripple_stretch rows
     - least 32.7 dB over 32 samples; least 24.4 dB over the 150 samples of the second
       draws (40.3 dB at tt), where one ss_cold sample with almost no offset misses the
       30 dB stretch row. The floor itself stays open (``ripple_floor`` in
       ``signoff/pending``)
   * - R13
     - A 56 uA tail gives only 0.55 mS of gm1 at ss_hot.
     - minor
     - Tail of 70 uA on an LVT pair of W/L 60/0.5.
     - noise and iq_active rows
     - 33.0 nV/rtHz at ss_hot, 211.4 uA at tt
   * - R14
     - With its loads off, the second stage draws bridge current through Rf in
       power-down.
     - minor
     - o1 and m are pulled to vss in power-down.
     - supply bench prints ``bridge_pd_ua``, ``outp_pd_v``, ``outn_pd_v``
     - bridge 360.0 uA (its own 10 kOhm arms); outputs 0.820 V at tt 100 to 120 us after
       pd, still rising toward the bridge's 0.9 V (0.871 V 150 to 200 us after pd in the
       300 us form of the bench on commit 6c5543e)
   * - R15
     - Logic current in power-down is neither budgeted nor measured.
     - minor
     - 100 nA budget for the clock input and logic. The supply bench holds the clock
       generator's kit cells and the sequencer's synthesised netlist of 76 kit cells.
     - iq_pd row at ff_hot
     - 127.3 nA at ff_hot, of which the sequencer 7 nA
   * - S1
     - The wake bench had no offset, so a circuit that loses Cint's correction in
       power-down would wake as fast as a good one.
     - serious
     - The wake bench draws about 2.2 uA from one fold node (620 kOhm to vss), which
       stands for a 3 mV pair offset, and lets the ripple loop settle for 300 us before
       pd. It runs at all four corners.
     - wake row, ``cint_droop_mv``
     - wake 21.7 to 30.8 us over the corners with the correction held on Cint
   * - S2
     - No bench runs the sequencer or the test modes on transistors.
     - serious
     - ``signoff/sequencer.toml`` runs ``espalto`` with ``espalto_seq`` in d_cosim at all
       four corners with 3 mV of emulated pair offset, strobes it, checks each state with
       a loaded atest pin, and runs the production test on the same record.
     - rows of ``signoff/sequencer.toml``
     - all met at the four corners; chopping off shows 293 to 312 mV, the raw offset
       times the gain
   * - S3
     - Nothing holds the T-switch middle nodes at mid-supply in power-down.
     - serious
     - The middle nodes connect to sp and sn, which the powered bridge holds at VDD/2.
     - ``cint_droop_mv`` in the wake bench at every corner
     - 0.010 to 0.045 mV at the four corners
   * - R16
     - Gm3 could steer only about 2.5 uA, about 3 mV of pair offset.
     - serious
     - Gm3 sinks of 7 uA a side (W/L 12/8), fold sources raised by 7 uA a side.
     - ``signoff/ripple_range.toml`` (plus and minus 10 mV of emulated pair offset, each
       corner's pair gm given by the corner)
     - 70.1 to 95.3 dB of ripple reduction, offset within 1.54 uV at the four corners
   * - R17
     - A DC error current at the integrator input leaves a ripple floor of 6 to 57 uV.
     - serious
     - Found by experiment to be mainly the offset difference of the two integrating
       amplifiers, switched through the buffer output capacitance. Cs of 2 pF, smaller CH3,
       larger amplifier inputs and a reference divider of their own.
     - ripple row, ``runs/ripple_attempts.md`` (attempts 5 to 7)
     - ripple row met on every sample, but the floor is 3.6 to 126 uV over the corners on the
       extracted stage, not under 3 uV; listed as ``ripple_floor`` in ``signoff/pending``
   * - R18
     - The noise row read 34.55 of 35 nV/rtHz at ss_hot before the stage is drawn.
     - serious
     - Longer sinks and fold sources (``doc/design_notes.rst``, "Noise margin at ss_hot").
     - noise row
     - 32.94 nV/rtHz at ss_hot on the schematic stage (bcedad6), 33.01 nV/rtHz on the
       extracted stage
   * - R19
     - Kit flops of the clock generator misbehaved under mismatch at ss_cold.
     - serious
     - Extracted kit cells, wire loads, static gate latches, Gear in every configuration,
       a wake counter on alternate tick edges whose clock is held once cint_on is high,
       its third flop held in reset until wake_second rises, and a four-cell non-overlap
       chain.
     - ``signoff/clockgen.toml`` at the four corners; the two ss_cold draws of 30 in the
       second draws
     - every clock-generator row met (least non-overlap 1.5 ns at ff_hot), also at the six
       crossing corners (``runs/crossings.md``); all 60 ss_cold samples and the 60 others
       count their 28 ticks and hold cint_on, as do the 30 of the tt draw
   * - R20
     - Schematics drawn as device grids.
     - serious
     - The input stage and the bias are redrawn with wires, and the input stage is drawn in
       Magic by ``layout/espalto_input_stage.tcl``; the other four leaves follow with the
       datasheet.
     - ``runs/input_stage_redraw.md``, ``runs/bias_redraw.md``, ``signoff/input_stage.toml``
     - netgen: circuits match uniquely, device lines identical (the bias netlist
       byte-identical); the drawn stage is DRC- and
       LVS-clean, 8307.6 um2, LVS catches the planted crossed CH1 switch, and every
       whole-circuit bench runs on its extraction
   * - R21
     - A wider Gm3 starves the fold branch.
     - serious
     - Fold sources raised by Gm3's sink current, booked in the input stage, and a vbn
       reference of two units so that bias mismatch cannot take the margin away
       (``doc/design_notes.rst``, "Outputs at the supply in one ss_cold sample").
     - ripple_range rows at ss_cold; ``runs/bias_spread.md``
     - fold branch 8.6 uA a side at ss_cold in a .op at 03b079a; over 40 mismatch samples at
       ss_cold the smaller half carries 3.65 uA at least (0.70 uA with one unit, where one
       sample's outputs sat at the supply)
   * - R22
     - The ripple loop's margin cannot be read in .ac.
     - serious
     - The chop bench prints ``rrl_overshoot_pct``, taken from where the loop starts after
       the integrators' reset releases, and the step at the release as
       ``rrl_release_step_mv`` (``doc/design_notes.rst``, "Overshoot figure and the clock
       generator").
     - chop bench at four corners, second draws on commits 173cc90 and 30d781a (tt)
     - under 0.13% on all 150 second-draw samples (``runs/second_draws.md``); the one sample
       that read 156.5% before, whose step is under the figure's 1 mV floor, reads 0.0043%,
       its release step of -1.63 mV being the integrator OTAs' offset difference
   * - R23
     - CPU time of a slower ripple loop and of the sequencer bench.
     - serious
     - Unity-gain frequency kept at 11.8 kHz at tt. The sequencer's states last 8, 8 and
       24 ticks, and its bench on the transistors is budgeted at its measured time.
     - ``runs/cpu_time.md``
     - the sequencer bench takes 181 to 227 CPU seconds a corner, because any XSPICE
       instance doubles ngspice's time points (``doc/design_notes.rst``)
   * - R24
     - tick frozen by chop_en as the plan drew it.
     - serious
     - Already a latch of its own on pd alone.
     - ``tick_chop_off`` row of ``signoff/clockgen.toml``; the ``seq`` row fails if any
       state outlasts its count
     - four ticks while chopping is off, at every corner; no state outlasts its count in
       Icarus or on the transistors
   * - R25
     - The output common mode spreads up to 70 mV over mismatch.
     - minor
     - Explained in ``doc/design_notes.rst`` ("Output common-mode spread"), no change.
     - chop bench ``output_cm_v``
     - within a corner up to 66 mV (0.738 to 0.804 V at ss_hot); 0.74 to 0.99 V over the
       corners, stated in the datasheet
   * - R26
     - The ripple loop's own triangle makes a 400 kHz ripple and moves the offset.
     - serious
     - A sample-and-hold between each integrator output and Gm3: Ct of 6 pF tracks in ph1
       and shares with Ch of 1 pF in ph2 (``doc/design_notes.rst``, "Hold before Gm3").
     - chop bench ``ripple_2f_off_uv``, ``ripple_2f_on_uv``, ``ripple_pp_*_uv`` and
       ``loop_shift_uv`` on every sample, before and after (``runs/ripple_hold.md``)
     - the loop no longer adds at 400 kHz (on within a few uV of off on every sample), the
       loop shift falls from up to 14 uV to about 1 uV, and the offsets lie within -2.3 to
       6.1 uV on CI's draw; the 400 kHz aim of 20 uV is missed by the chopper edges'
       own step and stays pending as ``ripple_2f``
   * - R27
     - The ripple row fails a held-out sample.
     - serious
     - The floor's parts found and three attempts made (R32); two draws of 30 of our own at
       ss_cold and tt, seeds 23 and 24 (``runs/floor_draws.md``).
     - chop bench on two draws of 30, ``ripple_floor`` in ``signoff/pending``
     - the ripple row and its 30 dB stretch hold on all 60 samples (least 45.20 dB at ss_cold,
       31.86 dB at tt), but no sample of them has a loop-off ripple under 0.48 mV; the floor
       is 0.58 to 23.3 uV at ss_cold and 2.7 to 34.9 uV at tt, so a sample like the held-out one
       (0.085 mV) would still fail. Open: ``ripple_floor`` stays pending
   * - R28
     - Clock lines couple unequally to the fold nodes in the drawn stage.
     - minor
     - None in the input stage. The hold nodes are drawn with equal coupling when the ripple
       loop is drawn.
     - the drawn ripple loop's extraction, fourth release; copies of the chop decks with the
       phase lines' couplings made equal, pair by pair (``runs/ripple_attempts.md``)
     - without mismatch, equal phase couplings to foldp and foldn moved the loop-on floor from
       11.27 to 8.51 uV at tt, and to sp and sn to 4.83 uV; the summing nodes matter more than
       the fold nodes. Open until the ripple loop is drawn
   * - R29
     - CI time after the third release.
     - serious
     - Longest runs first, short sequencer states, windows cut to their figures.
     - ``runs/cpu_time.md``
     - CI on clean clones in about 20 minutes and 152 CPU minutes in the third release; with
       the hold see ``runs/cpu_time.md``. The hold adds no CPU time to the chop runs (98 to
       107 s a sample against 88 to 128 s)
   * - R30
     - A held correction survives chopping off.
     - serious
     - int_rst ties Ct to the reset integrator output and Ch to Ct, and equalises both
       sides.
     - ``prod_raw_offset`` and ``prod_ripple_reduction`` rows of ``signoff/sequencer.toml``
       (3 mV emulated pair offset)
     - 3.02 mV raw offset and 79.5 dB at tt (``signoff sim signoff/sequencer.toml
       seq_cosim --corner tt`` on commit 74e8375)
   * - R31
     - The hold switch's charge depends on the held voltage.
     - serious
     - Ch of 1 pF, Ct of 6 pF (six Ch, rather than three, for the overshoot at ss_cold).
     - ripple-range offset row, chop overshoot figure
     - overshoot 1.8 to 4.2% at ss_cold with 6 pF (10.6% with 3 pF), ``runs/ripple_hold.md``;
       the ripple-range offset at 10 mV of pair offset rose from 1.54 to 5.44 uV (ss_hot), more
       than the 3 uV estimate, in CI's run on c82a551
   * - R32
     - The named levers cannot reach a 1.5 uV floor.
     - serious
     - Quadrature path found first (it is not through the ripple loop; with the in-phase part it
       comes from the drawn input stage's unequal capacitance and the devices' mismatch); dV cut
       to zero in attempt 8, the stage's trunks redrawn on both sides in attempts 9 and 10
       (``doc/design_notes.rst``, "The 200 kHz floor after the hold").
     - copies of CI's chop decks (seed 1) and the chop bench at tt and ss_cold with the scratch
       layouts, ``runs/ripple_attempts.md``
     - none of the three attempts is kept: dV at zero left the worst samples within 5 uV, and
       the layouts moved the worst sample to ss_cold (24.8 uV) or raised both corners (41.8 uV).
       A mirrored stage with dV at zero and ideal CH1 still reads 0.41 to 6.30 uV at tt. Open:
       ``ripple_floor`` stays pending with 7.5 to 26.5 uV at tt and 4.0 to 17.8 uV at ss_cold
   * - R33
     - Hold nodes through power-down and wake.
     - serious
     - Every hold path is in series with a cint_on switch; Ch's reset switch comes from Ct,
       so in power-down it sees only the few mV between them.
     - wake bench ``hold_droop_mv`` from 10 us after pd, and the wake rows at ff_hot
     - 0.36 mV at tt and 0.63 mV at ff_hot over 1 ms; wake 31.5 us at tt and 14.8 us at
       ff_hot. The model's wake no longer follows the transistors' (``espalto:spec:model_wake``
       pending, ``doc/design_notes.rst``, "Wake tail through the hold's staircase")
   * - R34
     - Phase lines coupling into the ripple loop's buffer nodes.
     - serious
     - Fourth release: shielded nodes and a coupling row on the drawn ripple loop.
     - the drawn ripple loop's extraction
     - open
   * - R35
     - Feedback ratio mismatch times the output common mode.
     - serious
     - Measured first (``runs/feedback_ratio.md``).
     - chop samples with and without the feedback resistors' mismatch
     - see ``runs/feedback_ratio.md`` and ``doc/design_notes.rst``, "Offset from the
       feedback ratio"
   * - R36
     - No row saw the core's assembly wiring.
     - serious
     - Fourth release: the core listed with its layout.
     - whole-circuit rows on the core's extraction
     - open
   * - R37
     - The clock generator routed with the sequencer cannot be listed or matched.
     - serious
     - Fourth release: the clock generator routed alone.
     - clock-generator rows on its extraction
     - open
   * - R38
     - CI time once every leaf is drawn, and on a 2-core machine.
     - serious
     - Total CPU time kept under 200 minutes.
     - ``runs/cpu_time.md``
     - 152 CPU minutes in the third release; open for the fourth
   * - R39
     - Block rows that the drawing cannot move.
     - serious
     - Fourth release.
     - block configurations
     - open
   * - R40
     - 46 dB from taps of eight Rf segments.
     - serious
     - With the gain mode: 16 segments of Rf a side with tap switches at the summing-node
       end.
     - the gain mode's rows
     - open until the gain mode is built
   * - R41
     - Area budget.
     - serious
     - Fourth release: a core budget of 0.15 mm2, the ripple loop's devices and Rref under
       Cint. Ct and Ch add about 7,000 um2 of MIM.
     - the area figures of the drawn blocks and the core
     - open
   * - R42
     - One output sample after a wake; power-up with rst_n high.
     - minor
     - Datasheet and README: wake rows are one-period averages; hold rst_n low, or pd high,
       through the supply ramp.
     - no bench
     - documented, not simulated in CI
