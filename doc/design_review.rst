Design review
=============

The architecture was reviewed before any circuit was drawn. The reviewers had only the
requirements and the plan, and each finding below came with a case that fails. A second
reading of the plan added S1 to S3. The table gives each case, its severity, the fix that
the design now carries, the run that covers it and what that run showed.

Figures come from the schematic (xschem leaf cells with estimated wire loads). "tt run"
means ``signoff sim signoff/espalto.toml BENCH --corner tt``; "sign-off run" means the
whole ``signoff run signoff/espalto.toml`` recorded in ``runs/signoff.md``.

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
     - -6.9 to 7.8 uV over 32 samples
   * - R2
     - A plain switch at 0.81 V and ss_cold is nearly off (160 kOhm), which adds
       64 nV/rtHz.
     - serious
     - CH1 pairs nfet_03v3_nvt (W/L 6/0.5) with pfet_01v8 (6/0.15).
     - noise bench prints ``ch1_ron_ohm``
     - 354 Ohm at ss_cold, 560 Ohm at ss_hot; noise 24.0 nV/rtHz at ss_cold and 34.6 at ss_hot
   * - R3
     - Floating Cint plates with an uncascoded buffer give a loop DC gain of about 6
       and no common-mode reference.
     - serious
     - Each side has its own integrating amplifier with Cint in feedback, referred to
       the bridge common mode. A common-mode loop on the integrator outputs sets the
       current-buffer sources. The buffer is cascoded with an LVT PMOS.
     - ripple and pm_rrl rows, ``rrl_settle_us`` from the chop bench
     - 30 of 32 samples at 25 to 75 dB; pm_rrl 81.6 deg at ff_hot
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
     - every bench within budget; chop 81 s, wake 193 s
   * - R8
     - One leaking switch moves 10 pF by 100 mV in 1 ms at ff_hot.
     - serious
     - Every Cint plate reaches its node through a T-switch whose middle node is held
       at sp or sn while isolated.
     - wake bench prints ``cint_droop_mv``
     - 0.04 to 0.16 mV over 1 ms at the four corners, with 3 mV of emulated offset
   * - R9
     - Whole-period windows quantise the wake figure to 5 us.
     - serious
     - pd falls 100 ns after a clk edge, and wake is read from a one-period sliding
       average with the crossing interpolated.
     - wake row, ``test_settling_exponential_with_ripple``
     - 19.6 to 27.6 us over the corners
   * - R10
     - A sequencer counting the chopper phases freezes in chopping-off, and one
       counting raw clk runs through power-down.
     - serious
     - The clock generator gives ``tick``, stopped by pd and never by chop_en. pd and
       chop_en act through one clock-gate latch.
     - sequencer bench (not built yet)
     - clock generator bench: no tick in pd, four ticks with chopping off
   * - R11
     - A Cint plate on the test pad needs a 25 mV triangle to feed a 10 nA load.
     - serious
     - The integrator output, not a plate, reaches atest through a T-switch of
       nfet_01v8 and pfet_01v8.
     - test-mode run (not built yet)
     - RRL unit bench: 0.03 mV error into 10 pF and 10 MOhm at tt
   * - R12
     - The offset budget relied on 30 dB of ripple reduction.
     - serious
     - The ripple loop is designed for 40 dB at the worst sample.
     - ripple and ripple_stretch rows
     - two samples with almost no offset stay under 20 dB (``runs/ripple_attempts.md``)
   * - R13
     - A 56 uA tail gives only 0.55 mS of gm1 at ss_hot.
     - minor
     - Tail of 70 uA on an LVT pair of W/L 60/0.5.
     - noise and iq_active rows
     - 34.6 nV/rtHz at ss_hot, 195.2 uA at tt
   * - R14
     - With its loads off, the second stage draws bridge current through Rf in
       power-down.
     - minor
     - o1 and m are pulled to vss in power-down.
     - supply bench prints ``bridge_pd_ua``, ``outp_pd_v``, ``outn_pd_v``
     - bridge 360.0 uA (its own 10 kOhm arms), outputs 0.874 V at tt
   * - R15
     - Logic current in power-down is neither budgeted nor measured.
     - minor
     - 100 nA budget for the clock input and logic. The supply bench holds the clock
       generator's kit cells.
     - iq_pd row at ff_hot
     - 97.2 nA at ff_hot
   * - S1
     - The wake bench had no offset, so a circuit that loses Cint's correction in
       power-down would wake as fast as a good one.
     - serious
     - The wake bench draws about 2.2 uA from one fold node (620 kOhm to vss), which
       stands for a 3 mV pair offset, and lets the ripple loop settle for 300 us before
       pd. It runs at all four corners.
     - wake row, ``cint_droop_mv``
     - wake 19.6 to 27.6 us over the corners with the correction held on Cint
   * - S2
     - No bench runs the sequencer or the test modes on transistors.
     - serious
     - Not built yet. The sequencer bench of the third release runs ``espalto`` with
       ``espalto_seq`` in d_cosim at all four corners, strobes it and checks each state
       with a loaded atest pin.
     - listed as ``sequencer_on_transistors`` in ``signoff/pending``
     - open
   * - S3
     - Nothing holds the T-switch middle nodes at mid-supply in power-down.
     - serious
     - The middle nodes connect to sp and sn, which the powered bridge holds at VDD/2.
     - ``cint_droop_mv`` in the wake bench at every corner
     - 0.04 to 0.16 mV at the four corners
   * - R16
     - Gm3 could steer only about 2.5 uA, about 3 mV of pair offset.
     - serious
     - Gm3 sinks of 7 uA a side (W/L 12/8), fold sources raised by 7 uA a side.
     - ``signoff run signoff/ripple_range.toml`` (plus and minus 10 mV of emulated pair offset)
     - 76.4 to 96.5 dB, offset within 0.65 uV at the four corners (ripple-loop branch, bcedad6)
   * - R17
     - A DC error current at the integrator input leaves a ripple floor of 6 to 57 uV.
     - serious
     - Found by experiment to be mainly the offset difference of the two integrating
       amplifiers, switched through the buffer output capacitance. Cs of 2 pF, smaller CH3,
       larger amplifier inputs and a reference divider of their own.
     - ripple row, ``runs/ripple_attempts.md``
     - floor 1.7 to 51 uV, not yet under 3 uV; listed in ``signoff/pending``
   * - R18
     - The noise row read 34.55 of 35 nV/rtHz at ss_hot before the stage is drawn.
     - serious
     - Longer sinks and fold sources (``doc/design_notes.rst``, "Noise margin at ss_hot").
     - noise row
     - 32.94 nV/rtHz at ss_hot (bcedad6)
   * - R19
     - Kit flops of the clock generator misbehaved under mismatch at ss_cold.
     - serious
     - Extracted kit cells, wire loads, static gate latches, Gear in every configuration,
       and a wake counter on alternate tick edges.
     - ``signoff/clockgen.toml``, ``runs/clockgen_draws.md``, ``runs/crossings_clockgen.md``
     - one draw of 30 at ss_cold counts every tick and holds cint_on; the block bench
       meets every row at the four corners and the six crossing corners (e23b7a1)
   * - R20
     - Schematics drawn as device grids.
     - serious
     - The input stage is redrawn with wires; the other leaves follow with the datasheet.
     - ``runs/input_stage_redraw.md``
     - netgen: circuits match uniquely, device lines identical
   * - R21
     - A wider Gm3 starves the fold branch.
     - serious
     - Fold sources raised by Gm3's sink current, booked in the input stage.
     - ripple_range rows at ss_cold
     - fold branch 8.6 uA a side at ss_cold in a .op of the noise deck at 03b079a, with 6.4 uA Gm3 sinks standing in
   * - R22
     - The ripple loop's margin cannot be read in .ac.
     - serious
     - The chop bench prints ``rrl_overshoot_pct``.
     - chop bench at four corners
     - under 0.02% in attempt 6
   * - R23
     - CPU time of a slower ripple loop.
     - serious
     - Unity-gain frequency kept at 11.8 kHz at tt.
     - ``runs/cpu_time.md``
     - chop about 136 CPU s a run at tt, about 270 s at ss_cold with the extracted kit cells
   * - R24
     - tick frozen by chop_en as the plan drew it.
     - serious
     - Already a latch of its own on pd alone.
     - ``tick_chop_off`` row of ``signoff/clockgen.toml``
     - four ticks while chopping is off, at every corner
   * - R25
     - The output common mode spreads up to 70 mV over mismatch.
     - minor
     - Explained in ``doc/design_notes.rst`` ("Output common-mode spread"), no change.
     - chop bench ``output_cm_v``
     - to be stated in the datasheet
