Espalto datasheet
=================

Espalto is a chopper-stabilized bridge amplifier for a duty-cycled pressure-sensor chip on
SKY130. It amplifies the output of a 5 kOhm resistive Wheatstone bridge by 40 dB into a 10 pF
converter input, holds its input offset within 30 uV without trim, and wakes from power-down to
a settled reading within 150 us. It runs from 1.62 to 1.98 V and from -40 to 85 C and draws
about 211 uA while it amplifies and 0.03 to 0.13 uA in power-down.

The input stage is chopped at 200 kHz, so its offset and 1/f noise are moved to the chopper
frequency. An AC-coupled ripple-reduction loop senses the chopper ripple at the output and
cancels the input stage's offset where it arises, so you get a clean output without a
post-filter. A sample-and-hold passes the loop's correction to its transconductor once per
chopper period, so the loop adds no ripple of its own. The loop holds its correction through
power-down, on its integrators and on the hold, which is why the IP settles within a few tens of
microseconds after each wake.

Every figure in this datasheet comes from a simulation named beside it. "Extracted" means the
input stage is the C-only extraction of its drawn layout while the other leaves are
schematics with estimated wire loads, "model" means the real-number model of
``model/espalto_model.sv``. No silicon has been measured.

Block diagram
-------------

::

   bridge --Rin--+----------------------- Rf -----------------------------+
   (inp, inn)    | sp, sn                                                 |
                 v                                                        |
                CH1 -> LVT pair -> fold -> cascodes -> o1 -CH2-> m -> second stage -+-> outp, outn
                                   ^                                ^               |
                                   |                                +---- CMFB <----+
                                  Gm3 <-- hold <-- integrators (Cint) <-CH3-- current buffer <-- Cs
   clk -> clock generator -> ph1, ph2, tick, int_rst, cint_on
   tick -> espalto_seq -> chop_en, rrl_en, atest_en          ibias -> bias mirrors

The top level ``espalto`` holds the amplifier core ``espalto_core`` and the test-mode
sequencer ``espalto_seq``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - bridge outputs, common mode at VDD/2
   * - outp, outn
     - analog output
     - to the converter, common mode near VDD/2, up to 10 pF each
   * - ibias
     - analog input
     - 5 uA bias current, sunk to vss in every mode
   * - clk
     - digital input
     - 200 kHz chopper clock, may keep running in power-down
   * - pd
     - digital input
     - power-down, active high
   * - rst_n
     - digital input
     - clears the sequencer, active low; hold it low, or pd high, until the supply is up,
       because the sequencer has no power-on reset
   * - tm_strobe
     - digital input
     - starts one test-mode sequence on its rising edge
   * - atest
     - analog output
     - one ripple-loop integrator output during a test-mode sequence, released otherwise
   * - tick
     - digital output
     - one pulse each chopper period, stopped in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply voltage
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Bias current into ibias
     -
     - 5 uA
     -
   * - Chopper clock on clk
     -
     - 200 kHz
     -
   * - Bridge arms
     -
     - 5 kOhm
     -
   * - Load on each output
     -
     -
     - 10 pF

The clock is specified with a 1 kOhm source and 5 ns edges, the bridge is excited from the
supply and stays on in power-down.

Electrical characteristics
--------------------------

The table gives the worst value over the four corners of the specification (tt at 1.8 V and
27 C; ss at 1.62 V and -40 C with low resistance and capacitance; ss at 1.62 V and 85 C with
high resistance and capacitance; ff at 1.98 V and 85 C with low resistance and capacitance)
and, where mismatch matters, over 8 mismatch samples at each corner.

Unless a row says otherwise, each figure is from CI's run on a clean clone of commit
39bf83c (``runs/signoff.md``), with the input stage extracted and the other leaves schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 14 12

   * - Parameter
     - Condition
     - Typical (tt)
     - Worst corner
     - Limit
   * - Closed-loop gain
     - bridge to output
     - 40.00 dB
     - 39.71 dB (ss_cold)
     - 39.5 to 40.5 dB
   * - Input offset, no trim
     - 8 mismatch samples a corner
     - -0.8 to 3.9 uV
     - 6.11 uV (ss_cold)
     - +/-30 uV
   * - Ripple at 200 kHz, loop off over loop on
     - same sample, 8 samples a corner
     - from 32.1 dB
     - 32.1 dB (tt)
     - at least 20 dB
   * - Ripple at 400 kHz, loop on
     - same samples
     - 16.8 to 83.4 uV
     - 89.0 uV (ff_hot)
     - not specified
   * - Input noise at 10 Hz, bridge included (estimate)
     - referred to the bridge output
     - 28.2 nV/rtHz
     - 33.0 nV/rtHz (ss_hot)
     - 35 nV/rtHz
   * - Closed-loop -3 dB bandwidth
     -
     - 59.0 kHz
     - 44.6 kHz (ss_hot)
     - at least 20 kHz
   * - Wake-up to 0.1% of the final output
     - after 1 ms of power-down, 2.5 mV bridge signal, output averaged over one clk period
     - 31.5 us
     - 39.0 us (ss_hot)
     - 150 us
   * - Wake-up to 0.05% of the final output
     - after 1 ms of power-down, 2.5 mV bridge signal, output averaged over one clk period
     - 37.6 us
     - 42.4 us (ss_hot)
     - 150 us (stretch)
   * - Start-up from the supply ramp to 0.1%
     - 10 us ramp, sequencer held in reset during the ramp
     - 57.7 us
     - 87.7 us (ss_hot)
     - 1000 us
   * - Active supply current
     - bridge and bias excluded
     - 211.5 uA
     -
     - 240 uA at tt
   * - Power-down supply current
     - clk running, sequencer included
     - 29.8 nA (``signoff sim`` of the supply bench at tt)
     - 127.4 nA (ff_hot)
     - 500 nA at ff_hot
   * - Phase margin, differential loop
     -
     - 88.0 deg
     - 87.9 deg (ss_cold)
     - at least 45 deg
   * - Phase margin, common-mode loop
     -
     - 62.3 deg
     - 62.3 deg (tt)
     - at least 45 deg
   * - Phase margin, ripple-loop integrator
     - differential and common mode
     - 83.4 deg
     - 80.7 deg (ff_hot)
     - at least 45 deg
   * - Output common mode
     - 8 mismatch samples a corner
     - 0.857 to 0.914 V
     - 0.738 to 0.990 V over the corners
     - not specified
   * - Model against transistors, wake-up time
     - model and transistors at each corner
     - 28.6%
     - 42.9% (ss_hot), missed, see below
     - 15%

The output common mode follows the CMFB reference and spreads over mismatch by up to 66 mV
within a corner, so the converter's input range must take 0.74 to 0.99 V.

Noise is an estimate. ngspice has no periodic noise analysis, so the noise bench runs
``.noise`` with the choppers held and folds the spectrum at the odd harmonics of 200 kHz.

The output keeps a small sawtooth at 400 kHz, a step of the same sign at every chopper edge that
decays at the closed loop's bandwidth. It is there with the ripple loop off as well, and the loop
adds nothing to it (``runs/ripple_hold.md``). After a wake, a single sample of the output
settles later than the one-period average that the wake rows give, and a reading whose 0.1% is
smaller than this step never settles to 0.1% in a single sample, so take whole clk periods.

With the ripple loop on, the output keeps a 200 kHz ripple of its own that does not depend on
the offset: 0.6 to 23 uV peak at ss_cold and 2.7 to 35 uV at tt at the output on two draws of 30
(``runs/floor_draws.md``, commit 3796d12), 0.006 to 0.35 uV referred to the input. The ripple
reduction is therefore smallest for a part whose offset is near zero, whose loop-off ripple is
itself small; the least on those draws is 31.9 dB. It comes from unequal charge that the chopper
edges put on the two summing nodes, and like the 400 kHz sawtooth it averages out over whole clk
periods.

The real-number model's wake is within 15% of the transistors' only at ss_cold (7.5%). At the
other corners the transistors settle more slowly than the model (28.6% at tt, 42.9% at ss_hot,
25.3% at ff_hot), because the hold moves the correction once a period after wake and the model
does not yet carry all of that tail. The transistors' own wake figures above are the ones to
design to.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Mode
     - Entered by
     - Behaviour
   * - normal
     - pd low, no sequence running
     - chopping and the ripple loop run, atest is released
   * - power-down
     - pd high
     - bias off, outputs float at the bridge common mode through Rf, each integrator
       capacitor and hold capacitor is isolated and keeps its charge, the chopper clock and
       tick stop
   * - test mode
     - rising edge of tm_strobe
     - three counted states (below), then normal again

Leaving power-down, the chopper clock restarts on a whole phase and the integrator capacitors
are reconnected on the second tick. pd always wins: raising it during a test-mode sequence ends
the sequence, and the IP wakes in normal.

Test mode
---------

A rising edge of tm_strobe while the IP is awake and no sequence is running starts one
sequence. The strobe passes two flops on tick, so the first state begins on the third rising
edge of clk after the strobe. A strobe in power-down or during a sequence is ignored, and a
strobe held high across a wake or a reset does not count as a new one.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 32

   * - State
     - Ticks
     - chop_en
     - rrl_en
     - atest_en
     - What the output shows
   * - chopping off
     - 8
     - 0
     - 0
     - 1
     - the input stage's raw offset times the gain, integrators reset
   * - ripple loop off
     - 8
     - 1
     - 0
     - 1
     - the chopper ripple with no correction
   * - loop on
     - 24
     - 1
     - 1
     - 1
     - the corrected output, atest shows the integrator's correction
   * - normal
     - until the next strobe
     - 1
     - 1
     - 0
     - the corrected output

One tick is one clk period (5 us), so a sequence lasts 200 us after its latency of three
ticks. Load atest with no more than 10 pF and no less than 10 MOhm.

Production test
---------------

``espalto/production_test.py`` is the procedure that a tester runs on each part:

1. Power the part with the bridge excited, clk running and rst_n low, raise rst_n once the
   supply is up, and then wait at least 100 us.
2. Raise tm_strobe half a clk period after a rising clk edge, and record the differential
   output and atest until 210 us after the strobe.
3. Run ``python3 -m espalto.production_test --file RECORD --t-strobe T --t-clock T0 --supply
   VDD``, where RECORD holds the columns time, vout and atest.

The procedure expects the sequence on the third clk edge after the strobe, checks that atest
rises there, and reads each state over its last four chopper periods. It prints the raw offset,
the offset and ripple with the loop on and off, the ripple reduction, the integrator's
correction and test_failures, the number of limits missed. A part passes with an offset
within +/-30 uV and a ripple reduction of at least 20 dB.

The procedure was run on the record of the sequencer bench on the transistors
(``signoff/sequencer.toml``), in which an emulated pair offset of 3 mV stands for a part's
offset. Each corner passed:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - raw offset (mV)
     - 3.02
     - 2.98
     - 3.12
     - 2.94
   * - offset, loop on (uV)
     - -0.28
     - -0.74
     - -0.64
     - -0.28
   * - ripple, loop off (mV)
     - 108.7
     - 130.7
     - 86.8
     - 108.8
   * - ripple reduction (dB)
     - 79.5
     - 87.5
     - 75.1
     - 77.4
   * - integrator correction (mV)
     - -64.6
     - -19.0
     - -77.4
     - -82.6

These figures are from CI's run on a clean clone of commit c82a551 (``runs/signoff.md``),
whose sequencer bench runs the production test on each corner's record. On the model in
test mode (``model/espalto_model_test_tb.sv``, a test in ``tests/test_production_test.py``)
the procedure reads back the model's own raw offset, residual offset and correction.

Typical curves
--------------

.. image:: datasheet_response.png

.. image:: datasheet_noise.png

.. image:: datasheet_wake.png

.. image:: datasheet_ripple.png

.. image:: datasheet_offset.png

The curves are from CI's run on a clean clone of commit c82a551, with the input stage
extracted and the other leaves schematic: the response and noise from the bw and noise
benches at the four corners, the wake from the wake bench, the ripple from tt sample 1 of the
chop bench, and the offsets from every sample of the offset row. ``doc/plot_datasheet.py``
makes them from the run folders of one ``signoff run`` and prints the run's name under each.

Schematics
----------

Each leaf is an xschem schematic under ``xschem/``. ``doc/plot_schematics.sh`` exports them as
the pictures below, from the schematics of commit 999254d and, for the ripple loop with its
hold, of commit 74e8375 (open the files at full size to read the sizing comments of the ripple
loop).

.. image:: schematic_espalto_bias.png

.. image:: schematic_espalto_input_stage.png

.. image:: schematic_espalto_second_stage.png

.. image:: schematic_espalto_cmfb.png

.. image:: schematic_espalto_rrl.png

.. image:: schematic_espalto_feedback.png

The clock generator is a netlist of kit cells (``spice/espalto_clockgen.spice``), and the
sequencer is synthesised from ``rtl/espalto_seq.sv``. Its routed block through the kit's
OpenROAD flow has a die of 2316.5 um2 with 89 cells besides fill, 0.217 ns of hold slack and no
routing violation (CI's run on a clean clone of commit 0acfd76, the flow's final report). The flow's own synthesis uses a few cells (dfstp, hold buffers)
that the netlist simulated in the supply bench does not, because that netlist is restricted
to the kit cells whose extracted layout the benches list.

Layout
------

The chopped input stage is drawn (``make layout``, 8307.6 um2), common-centroid, with both
choppers mirrored about the centre line. The other leaves are not drawn yet.

.. image:: input_stage_layout.png

Model
-----

``model/espalto_model.sv`` is a real-number SystemVerilog model of ``espalto_core`` for system
simulation. Its parameters are taken from block runs at each corner by the model bench
(``signoff/espalto.toml``, bench ``model``), which also checks the model's wake-up time
against the transistors'.
