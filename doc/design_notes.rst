Design notes
============

Each failure met while building the first release, with its cause and the fix that the
design now carries. The runs named are ``signoff sim`` runs of the bench at the corner
given.

Output common mode 80 mV high
-----------------------------
The first cut had 45 uA fold sources, a 35 uA pair current and a 5 uA fixed sink, and
the output common mode sat 80 mV above VDD/2 at tt. The fold branch is the difference of
two mirrored currents, and the tail (Vds 0.34 V) read 5% high while the fold sources (Vsd
0.25 V) read 5% low against their diodes at 0.7 and 1.1 V. About 4 uA was left for the
branch, less than the fixed sink, so the CMFB pair ran out of range. The fold sources
now give 50 uA, and the CMFB sinks carry most of the branch current, with a 10 uA CMFB
tail. The output common mode is within 70 mV of VDD/2 in every corner and sample of the
chop bench.

Fold source in triode at ss_cold
--------------------------------
With pfet_01v8 cascodes the fold node could not go below vcp + 1.2 V at ss_cold, which
left the fold sources with 0.24 V and cost them 10% of their current. The cascodes
(input stage and current buffer) are now pfet_01v8_lvt, biased from an LVT diode of W/L
0.42/2, and the fold node sits 0.3 to 0.6 V below vdd over the corners.

Gain read 1.2 dB high
---------------------
The gain bench first read 41.15 dB at tt. It divided by the voltage at the loaded bridge
terminals, which is 12.5% below the bridge's open-circuit signal because of the 2.5 kOhm
source resistance. The bench now reads the input across the imbalance sources, and the
gain is 39.99 dB at tt.

Current-buffer sources starved
------------------------------
After vcp moved down for the LVT cascodes, the ripple loop's pfet_01v8 cascode had no
headroom and its source gave no current. Three of eight tt samples ran away. The
current-buffer cascode is now an LVT device like the input stage's.

Integrator summing nodes collapsed
----------------------------------
With one fully differential integrating amplifier, nothing but a separate loop on the
buffer sources set the summing-node common mode, and in four of eight tt samples that
loop ran out of range when reset was released. The summing nodes fell to 0.26 V and the
integrator saturated, so the output ripple grew to 0.4 V. Each side now has its own
single-ended integrating amplifier whose other input is sp or sn, so the summing nodes
always sit at the bridge common mode. A common-mode loop senses the two integrator
outputs against sp and sn and sets the current-buffer sources. All eight tt samples then
settled, and the ripple reduction reached 43 to 71 dB.

Offset from the integrator ripple
---------------------------------
With 2.5 uA buffer currents from W/L 1/1 devices, the buffer mismatch, chopped by CH3,
left a 10 mV triangle on the integrator outputs. Gm3 turned it into a chopper-rate
current at the fold nodes, and CH2 demodulated part of it to DC, so the offset read up to
120 uV. A first step (0.6 uA, W/L 1/4 sinks) brought the offset to -29 to +15 uV over 32
samples. The buffers now run at 0.3 uA from W/L 2/16 sinks and W/L 32/4 sources, the
triangle is 0.5 to 2.5 mV, and the offset reads -6.9 to +7.8 uV over the 32 samples.

Outputs stuck at vss in one sample
----------------------------------
Mismatch sample 3 gave a ripple reduction of -3 dB at every corner and an offset of under
1 uV. Its outputs sat at 8 mV and the m nodes at 1.62 V from the operating point on. The
fold branch needed more sink current than the fixed 4 uA and the CMFB's 0 to 10 uA could
give, so the CMFB saturated and the first stage latched high. The fixed sinks are now 2 uA
and the CMFB sinks twice the CMFB mirror diode (0 to 20 uA). The chop bench now prints the
output common mode, so a sample stuck at a rail is seen at once.

Transients five times too slow
------------------------------
The first clock generator set a 15 ns non-overlap with 44 delay cells. Those 350 extra
transistors, and the small steps on their slow internal edges, made 20 us of the whole
circuit cost 104 CPU seconds. The chain is now 6 cells and 2 inverters (about 2 ns),
which also keeps o1 and the current-buffer outputs from slewing while both chopper
phases are open. 300 us of the chop bench now takes about 45 CPU seconds with trapezoidal steps and
81 with Gear integration.

Leaky kit cells and native switches
-----------------------------------
The ngspice models give sky130_fd_sc_hd__dlygate4sd3_1 about 18 nA of leakage at
ss_cold, so the delay chain uses clkdlybuf4s50_1. nfet_03v3_nvt switches conduct when a
terminal is near vss, because their threshold is near 0 V. They are used only where both
terminals sit near VDD/2, and the test switch, whose pad can be pulled to vss, uses
nfet_01v8 with pfet_01v8.

Integrator settling figure
--------------------------
The chop bench's post script first required the integrator to settle within 2% of its
final value. In samples whose correction is near zero that band is a few microvolts, and
the script stopped. The band is now 2% of the integrator's step after rrl_en rises, and
at least 1 mV (20 nA of Gm3 current).

Kit flops and clock gates in ngspice
------------------------------------
With the kit's plain cell netlists and ngspice's default trapezoidal steps, the dfrtp_1,
dfrbp_2 and dlclkp cells toggled falsely in some mismatch samples at ss_cold: a flop with
its D input held high changed state every half period, and cint_on with it, which
isolated Cint at random. Gear integration removed it in the eight ss_cold samples of the
chop bench, but a draw of 30 other samples still lost the ripple loop in four samples
whose cint_on was held low or toggled every period. A run of the same cells with reltol
1e-5 showed no fault, so the fault is numerical.

The plain netlists carry no junction areas, so the cells' inner nodes have almost no
capacitance. Every kit cell of the clock generator is now simulated from the kit's
extracted layout (``parasitics = "c"`` in each configuration that holds the clock
generator), and the clock generator's own nets carry estimated wire loads of 5 to 20 fF.
You must not list espalto_clockgen itself as a cell, because a listed parent hides the
extracted netlists of its children and ngspice then gets the plain ones again. The
clock generator is included by ``spice/espalto_core.spice`` and by its own bench
instead. Check the ``cells.spice`` of a run folder after any change to the cell lists:
each kit cell there must give ad, as, pd and ps and carry its Cw capacitors.

The flops and latches are still sensitive to one thing. When ngspice takes a step of
1.5 ns or more while the slow bench clock edge (5 ns through 1 kOhm) crosses the
threshold of the first gate, a latch or flop whose D input differs from its state can
change state inside that step, before the clock edge that should move it. Runs of the
same decks with reltol 1e-4, reltol 1e-5 or trtol 1 never show it. The two failures
below are of this kind.

Delay chain collapsed with trapezoidal steps
--------------------------------------------
With the extracted cells and trapezoidal steps, the falling edge of the six-cell delay
chain was resolved in a single step of about 1 ns, so chop_delayed fell together with
clk_chop and the non-overlap read -0.4 ns at tt and -0.1 ns at ss_cold in the clock
generator bench. With Gear integration the chain gives its full delay on both edges, 3.2
ns of non-overlap at tt and 5.5 ns at ss_cold. Gear integration is therefore used in
every configuration (``signoff/espalto.toml``, ``signoff/clockgen.toml`` and
``benches/blocks.toml``), with the tolerances unchanged.

Runt phase after power-down
---------------------------
The clock generator bench showed a pulse of 1.3 to 1.6 ns on clk_chop and tick at the
first clk fall after pd fell (runt_phases 3 at tt, ss_hot and ff_hot with Gear). pd falls
while clk is high, so both enable latches held a 0 with a 1 at their input. At the start
of the following clk fall ngspice took a step of about 1.5 ns, and both latches turned
to 1 inside it, while clk_buf was still high. In the kit's dlclkp the enable that rose
while clk was high had also left the node between its input devices floating at 2.07 V,
above vdd. Each gate now holds its enable in a latch of four nand2 cells and gates the
clock with an and2, so no node floats. That alone still gave the runt at tt. The bench
clock now enters through a clkdlybuf4s50_1, whose slow inner node keeps the steps short
through every clk edge, and the bench then reads runt_phases 0 at all four corners.

cint_on half a tick early at ff_hot
-----------------------------------
The wake counter first had two rising-edge flops clocked by tick, a dfrtp_1 and the
dfrbp_2 that drives cint_on. At ff_hot the clock generator bench read cint_on_delay_cycles
-1, because cint_on rose at the clk fall after the first tick, half a tick early, after
each wake. The same deck with trtol 1 set cint_on on the second tick. A clkdlybuf4s50_1 on
the flops' clock did not mend it, and neither did a dlxtn_1 latch between the two flops,
with or without a delayed gate.

The failing deck (``signoff sim signoff/clockgen.toml clockgen --corner ff_hot`` on commit
94998e0) was rerun by hand in its run folder with the second flop's inner nodes saved.
After the first tick that flop's master latch is closed for the whole high phase, holding
a 0 while its D is already 1. At 48.502 us, 2 ns into the next clk fall, clk was at 1.1 V
and neither clk_buf nor tick had moved, yet the master node went to the other state within
a single step of 0.25 ns. The slave latch was still open, so cint_on followed at once. The
flop's own clock had not changed, so no edge raced through the flop. The step simply
landed the closed latch in the state of its input, as described under "Kit flops and
clock gates in ngspice".

The counter now has three flops on alternate tick edges: the dfrtp_1 (rising edge), a
dfrtn_1 (falling edge) and the dfrbp_2 (rising edge). cint_on still rises on the second
rising tick after wake. Each flop's D changes only while that flop's master latch is open,
just after the tick edge of the other polarity. Where a slave latch holds a value other
than its input, it does so only in the half period that ends at the edge that moves it.
A closed latch that differs from its input therefore never meets an edge that should
leave it alone, and a flip of the kind above can at most move a flop at the start of its
own edge.

The clock generator bench meets every row with the new counter. The runs are ``signoff
sim signoff/clockgen.toml clockgen --corner CORNER -j 3 --out build/signoff/cg_CORNER`` on
commit e23b7a1 (ss_cold, ss_hot and tt ran with ``-j 1``, three at a time). The delay
after the tick is the time from the second tick to cint_on, both at half swing, after the
first and the second wake (the ``c_rise`` and ``k_first`` measures in ``run.log``).

.. list-table::
   :header-rows: 1

   * - Corner
     - cint_on_delay_cycles
     - cint_on_delay_min_cycles
     - cint_on after the second tick
     - iq_pd
   * - tt
     - 2
     - 2
     - 0.97 and 1.00 ns
     - 28.5 nA
   * - ss_cold
     - 2
     - 2
     - 1.86 and 1.80 ns
     - 24.1 nA
   * - ss_hot
     - 2
     - 2
     - 1.57 and 1.60 ns
     - 25.1 nA
   * - ff_hot
     - 2
     - 2
     - 0.71 and 0.70 ns
     - 46.1 nA

At ff_hot the third flop raised iq_pd from 45.8 nA (commit 94998e0) to 46.1 nA, against a
budget of 100 nA.
The six crossing corners of the clock generator also meet every row
(``runs/crossings_clockgen.md``).

In the chop bench pd stays low, so the counter only counts its ticks from the operating
point. Every sample of a draw of 30 at ss_cold (seed 11) counted its 48 ticks and held
cint_on high after 60 us with the two-flop counter (``runs/clockgen_draws.md``).
With the three-flop counter, ``signoff sim signoff/espalto.toml chop --corner ff_hot
--samples 2 -j 2 --out build/signoff/chop_ff`` on commit e23b7a1 gave tick_count 48 and
cint_on_min_v 1.9794 V (vdd 1.98 V) in both samples (seeds 1 and 2). The offset read -0.37
and 3.84 uV and the ripple reduction 72.1 and 72.5 dB.

On the two-flop counter the chop bench at the crossing corner ff_hot_rc (ff, 1.98 V, 85 C,
high resistance and capacitance) dropped cint_on for about 1.5 ns at a clk edge, in both
samples, with no input of the second flop moving (``runs/crossings.md``). It is the same
kind of flip. On the three-flop counter both samples there hold cint_on at 1.9795 V from 60
us on (``signoff sim benches/crossings.toml chop --corner ff_hot_rc --samples 2`` on commit
874c8e1).

In a draw of 24 samples at ff_hot (seed 14, ``runs/second_draws.md``), sample 21 read
cint_on_min_v -0.0026 V at 137.5 us, a clk edge, and its integrator took 82 us to settle.
Its deck, rerun by hand with the counter's nets saved, shows cint_on and the first flop
falling together at 135.003 us and again at 155.003 us, with pd_b high and both D inputs
high. ngspice took one step of 2.15 ns across the rising tick edge there, and tick, ph1 and
ph2 all switched inside it. The whole-circuit configurations ran with ngspice's default
charge tolerance of 1e-14 C, at which the few-fF nodes of the extracted kit cells do not
limit the step, while the clock-generator bench had always set 1e-16 C. With 1e-15 C the
same deck holds cint_on at 1.979 V and settles in 22 us. Every whole-circuit configuration
now sets ``chgtol=1e-15`` (``runs/convergence.md``).

Wake counter clock gated after wake
-----------------------------------
After wake the three counter flops kept taking every tick edge, although their states
cannot change again before the next power-down. In the ff_hot chop deck with seed 140021,
one step of 2.15 ns across the rising tick edge at 135 us landed the dfrtp_1 and the
dfrbp_2 at 0 with their D inputs high, and cint_on isolated Cint (``runs/convergence.md``).
A charge tolerance of 1e-15 C removed that flip, but every edge at a flop was still a
chance of another one.

The flops are now clocked by wake_clock, the OR of cint_on and tick (an or2_1). cint_on
rises about 1 ns after a rising tick edge, while tick is still high, so wake_clock stays
high through the change and no pulse is cut. cint_on falls only in power-down, after pd_b
has reset the first two flops, and tick is stopped low in power-down, so the fall of
wake_clock at power-down reaches flops that are already held in reset. From wake to the
next power-down no flop sees a clock edge, and every latch of the counter holds the value
at its input. tick itself is not gated and keeps running whenever pd is low.

The chop deck of that sample was rerun by hand with the clock generator of commit 14765ab
(the counter as given below): the run folder of ``signoff sim signoff/espalto.toml chop
--corner ff_hot --samples 2 --seed 14`` (sample 140001) with ``.option seed=140021`` and
only the charge tolerance changed, then the chop post script on its chop.txt. cint_on
stays high at both tolerances (vdd is 1.98 V).

.. list-table::
   :header-rows: 1

   * - chgtol (C)
     - Accepted steps
     - CPU time
     - cint_on_min_v
     - offset_uv
     - ripple_on_mv
     - ripple_reduction_db
     - rrl_settle_us
   * - 1e-14 (default)
     - 7,979
     - 55 s
     - 1.9788 V
     - -4.666
     - 0.0020
     - 84.19
     - 34.1
   * - 1e-15
     - 13,033
     - 77 s
     - 1.9787 V
     - -4.652
     - 0.0009
     - 91.42
     - 34.1

The offset of this sample moved from -2.57 uV (``runs/convergence.md``) to -4.65 uV.

Third flop set at the first tick fall at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With tick on input A of the or2, the clock generator bench at ff_hot read
cint_on_delay_cycles -1. cint_on rose at 48.502 us, 2 ns into the clk fall after the first
tick, half a tick early, and again after the second wake. The deck rerun by hand with every
node saved shows the dfrbp_2's closed master latch and its slave go to 1 within one step
of 0.25 ns (48.50185 to 48.50210 us), with D at 0, the cell's clock high and no input of
the cell moving. Only the bench clock moved elsewhere in the circuit. The latch held the
value at its input, so the alternate tick edges of the counter do not guard against this
kind of flip. With the gated clock a flop that sets early also holds wake_clock high, so
the count stops there.

A maximum step of 1 ns, or itl4 = 100, in a copy of that deck left the flip in place. The
same flip came with the four-cell chain and the counter on tick, and with the or2 in
either input order on the six-cell chain, though the previous clock generator (six cells,
counter on tick) did not show it in the sign-off of commit 7ec508b. With cint_on on input
A and the four-cell chain the bench met every row at the four corners (commit 03ab49d),
but at the crossing corner ff_hot_lv the flip came back after the first wake. The flip is
numerical, of the kind described under "Kit flops and clock gates in ngspice", and it
comes and goes with small changes of the deck, so an arrangement that merely avoids it at
the corners that were run is no fix.

The third flop is therefore held in reset by wake_second instead of pd_b, and takes
wake_second as its D. Until the tick fall that sets wake_second, its reset devices hold
both of its latches, so no step can set it in the first high phase of tick after wake. The
reset is released 2.5 us before the rising edge that sets cint_on, so recovery time is no
concern. cint_on still falls only in power-down, one flop delay after pd_b resets the
second flop. In exchange, a flip of the second flop after wake would now clear cint_on
through the reset, where before only the third flop could. With this counter the clock
generator bench at ff_hot and ff_hot_lv set cint_on on the second tick after the first
wake (copies of those decks run to 52 us).

Shorter non-overlap chain
-------------------------
Each clkdlybuf4s50 of the non-overlap chain switches its slow inner node at every chopper
edge, and ngspice takes short steps through it. The chain now has four cells instead of
six, with the inverter still halfway. ``signoff run signoff/clockgen.toml -j 2`` on commit
14765ab (the gated counter with the third flop reset by wake_second) gave SIGNOFF PASS with:

.. list-table::
   :header-rows: 1

   * - Corner
     - nonoverlap_ns
     - nonoverlap_strict_ns
     - cint_on after the second tick
     - iq_pd
   * - tt
     - 2.2
     - 1.4
     - 1.15 and 1.10 ns
     - 28.5 nA
   * - ss_cold
     - 3.7
     - 2.5
     - 2.22 and 2.30 ns
     - 24.1 nA
   * - ss_hot
     - 3.47
     - 2.39
     - 1.86 and 1.90 ns
     - 25.1 nA
   * - ff_hot
     - 1.5
     - 0.9
     - 0.86 and 0.80 ns
     - 46.0 nA

With six cells the gaps were 3.2 and 2.48 ns at tt and 2.3 and 1.7 ns at ff_hot. The
1 ns row at half swing keeps 0.5 ns of margin at ff_hot.

The chop figures of a sample move with these changes, by more than the tolerance study
of ``runs/convergence.md`` would suggest. The chop deck of tt sample 1 (seed 1), run by
hand with three clock generators, read:

.. list-table::
   :header-rows: 1

   * - Clock generator
     - offset_uv
     - ripple_off_mv
     - ripple_on_mv
     - ripple_reduction_db
   * - commit 5906762 (six cells, counter on tick)
     - -1.57
     - 53.7
     - 0.0198
     - 68.7
   * - gated counter, six cells
     - 2.62
     - 15.1
     - 0.0048
     - 70.0
   * - commit 03ab49d (gated counter, four cells)
     - 1.55
     - 8.9
     - 0.0142
     - 56.0

The loop-off ripple of that sample fell six times, so its ripple reduction reads 13 dB
lower although the ripple left with the loop on is lower too. The offset and ripple rows
were rerun at tt only (``signoff sim signoff/espalto.toml chop --corner tt``), where they
are met, and not yet at the other corners, where the ripple row's margin was smallest
(49.98 dB at ss_hot sample 6 on commit 7ec508b).

Start-up of the clock gate
--------------------------
The kit's latches start from an operating point in which their state is arbitrary, so
the first two chopper periods can hold a glitch and cint_on can toggle once. Every
measurement window starts at least 60 us later.

Ripple-loop range and floor
---------------------------
This section covers the second release's ripple loop: how far Gm3 can correct, what sets
the ripple that is left with the loop on, and what was changed for each.

Range
~~~~~
An offset Vos of the input pair moves each pair drain current by gm1 Vos / 2, so Gm3 must
steer that current a side. Each side of Gm3 has its own 7 uA sink, and the two sources
are joined by 2 x 22 kOhm, so a differential gate voltage Vd steers

    i = (Vd - dVgs) / (2 R),  with I(foldp) - I(foldn) = 2 i

and full steering is reached at i = 7 uA. gm1 from the operating point of the noise bench
(``signoff sim signoff/espalto.toml noise --schematic`` on commit 6fc5376) is 0.78 mS at
tt, 0.88 mS at ss_cold, 0.68 mS at ss_hot and 0.69 mS at ff_hot, so 10 mV takes 3.4 to
4.4 uA a side, 63% of the sinks at ss_cold. The sinks were sized for the hand estimate of
1.16 mS at ss_cold (5.8 uA, 83%). Gm3 is W/L 16/1 LVT, near weak inversion at 7 uA, so
its gate-source voltage leaves the sink about 0.2 V at ss_cold with no correction.

The range is checked by ``benches/ripple_range.sp``, which draws gm1 Vos / 2 from foldp
into foldn, in ``signoff/ripple_range.toml``. ``signoff run signoff/ripple_range.toml`` on
commit bcedad6 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Current a side
     - Ripple, loop off
     - Ripple, loop on
     - Reduction
     - Offset left
     - Integrator outputs
   * - tt
     - 3.9 uA
     - 363 mV
     - 8.1 uV
     - 93.1 dB
     - under 0.01 uV
     - 0.918 and 0.642 V
   * - ss_cold
     - 4.4 uA
     - 430 mV
     - 6.4 uV
     - 96.5 dB
     - under 0.01 uV
     - 0.858 and 0.621 V
   * - ss_hot
     - 3.4 uA
     - 289 mV
     - 44 uV
     - 76.4 dB
     - under 0.65 uV
     - 0.816 and 0.570 V
   * - ff_hot
     - 3.4 uA
     - 365 mV
     - 15 uV
     - 87.5 dB
     - under 0.11 uV
     - 0.989 and 0.746 V

The two signs give the same figures. The integrator outputs need 0.24 to 0.28 V
between them, and the lower one stays at 0.57 V or more.

Floor
~~~~~
The integrator forces its net input current to zero. A DC error current Ie at its input is
therefore balanced by the demodulated current of Cs, which needs an output triangle of

    Vpp = Ie / (2 f Cs)

whatever Gm3, Cint or the loop speed. Its 200 kHz component is 8 / pi^2 x Vpp / 2, 1.01
uV per pA at Cs = 1 pF. The loop can only move the output along the triangle that a DC
current at the fold nodes makes, so the ripple that is left splits into a part along that
triangle (in phase), set by Ie, and a part in quadrature, which the loop does not see.

The experiments below were run by hand on copies of the chop deck of tt samples 2 and 5
from ``signoff sim signoff/espalto.toml chop --corner tt`` on commit 3a438dc, in the run's
own folder settings, so each copy keeps its sample's mismatch. Sample 2 has 49 uV of
loop-on ripple (48.4 uV in phase, 9.3 uV in quadrature) and 3.47 mV between sum_p and
sum_n.

.. list-table::
   :header-rows: 1

   * - Change in the copy
     - In phase
     - Quadrature
     - Reading
   * - 20 pA into sum_p
     - -71.1 uV (-22.7)
     - -9.6 uV
     - a known Ie moves the in-phase part by 1.1 uV per pA, as the equation gives
   * - CH3 phases delayed by 1, 20 and 100 ns
     - -60, -44 and -56 uV
     - -4.1, -3.7 and -3.7 uV
     - no trend with the skew, so a duty error times the buffer mismatch (2 eps dI) is
       not the source
   * - 2 mV and 10 mV on the reference of the sum_n amplifier
     - -73.6 and -174.7 uV
     - -10.6 and -16.2 uV
     - the in-phase part follows the voltage between the summing nodes, 12.6 uV per mV
   * - 10 fF more on each buffer output (with the 10 mV)
     - -300.3 uV
     - -23.8 uV
     - 9.3 uV per mV more for 10 fF, as 4 f C dV gives
   * - 100 kOhm and 10 pF before each Gm3 gate
     - -46.8 uV
     - -5.6 uV
     - a low-pass before Gm3 does not move the in-phase part
   * - Gm3 replaced by ideal DC currents equal to its settled currents
     - -46.6 uV
     - -8.4 uV
     - the ripple is the same without Gm3's own dynamics (sample 5: 21.6 against 22.5 uV)

Each buffer output node is moved by CH3 between sum_p and sum_n at every edge, so its
capacitance carries charge from one summing node to the other. With both nodes, twice a
period, the error current is

    Ie = 4 f Ceff dV

where dV is the offset difference of the two integrator amplifiers. 12.6 uV per mV is 11.1
pA per mV, so Ceff is 13.5 fF a node: the node's own junctions, overlaps and switch
channels (about 4.6 fF) and Cs divided by the gain of the buffer cascode (about 9 fF,
from a run with Cs at 2 pF). Sample 2 has 44 of its 48 uV from this term. Leakage and
CH3 charge injection were not isolated by experiments of their own. Together with every
other DC error they leave 4.6 uV in sample 2 and 11 uV in sample 5 of attempt 5.

The quadrature part comes from the integrator amplifiers' reference gates. With Gm3
replaced by ideal currents, holding CH3 still took sample 5's quadrature from -18.1 to
-6.1 uV, driving CH3 from ideal copies of the phases changed nothing, and feeding the
reference gates from ideal copies of sp and sn took it to +2.1 uV. Every CH3 edge kicks the
summing nodes and the amplifiers' tails, and the reference gates carried the kicks to sp
and sn, the amplifier's own input. A series resistor from sp to a filtered reference
cannot be used, because its current noise goes straight into sp (0.9 MOhm added 2.95
nV/rtHz a side at ss_hot).

That path was found on attempt 5's circuit, whose integrator amplifiers were referred to sp and
sn. From attempt 6 on they are referred to vref, and after the hold the quadrature part no
longer comes through the ripple loop at all; its path then is in "The 200 kHz floor after the
hold".

Changes
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cause
     - Change
     - Effect
   * - Gm3 steered at most 2.5 uA, about 3 mV
     - Gm3 W/L 16/1 with 7 uA sinks of W/L 12/8, Cint 15 pF then 30 pF
     - 10 mV corrected at every corner in both signs, 63% of the sinks at ss_cold
   * - Cs divided by the buffer gain in Ceff
     - self-cascoded buffer, W/L 4/0.5 on 1/2
     - Ceff from 13.5 to 7.6 fF with the smallest CH3 switches (sample 5 of attempt 5:
       7.1 uV per mV)
   * - switch channels and junctions in Ceff
     - CH3 switches at the smallest size, 0.42 um
     - 14% of Ceff in the first release's circuit
   * - dV itself
     - integrator inputs and mirrors at four times the area; the reference devices stay at
       16/4, since a larger gate on sp raised the noise density at high frequency until
       the fold of the noise bench did not converge
     - about 0.7 times the spread of dV, by hand estimate
   * - Ie / Cs for every DC error
     - Cs of 2 pF, Cint of 30 pF to keep the loop crossover at 11.8 kHz
     - half the in-phase floor for the same Ie
   * - kicks to sp and sn through the reference gates
     - the amplifiers and the common-mode pair referred to vref, a 2 x 1.8 MOhm divider
       with 5 pF, opened in power-down
     - with the larger Cs, a floor of 1.7 to 21.6 uV at tt (quadrature 0.7 to 12.3 uV)
       against 13.7 to 36.9 uV in attempt 5, but still up to 50 uV in quadrature at
       ff_hot (runs/ripple_attempts.md, attempt 6)

The noise of the ripple loop at 200 kHz is led by the Gm3 sinks, 2.0 nV/rtHz each at the
input at ss_hot (``signoff sim signoff/espalto.toml noise --corner ss_hot --schematic`` on
commit bcedad6, read with a device listing of .noise at 200 kHz). At 7 uA their thermal
noise alone is about 1.3 nV/rtHz each, set by the gate overdrive of the vbn mirror, so a
longer channel (W/L 6.6/4 gave 2.4 nV/rtHz, 12/8 gives 2.0) cannot take the pair of them
under 2 nV/rtHz. The first release's 2.2 uA sinks gave 2.25 nV/rtHz each, and the noise
row reads 32.94 nV/rtHz against 33.05 before the change.

Gm3 sinks at 12 uA
~~~~~~~~~~~~~~~~~~
The first 7 uA sinks were drawn at W/L 11.2/4, 1.4 times the 2/1 unit, and gave 11.9 uA
each in the block bench at tt. A long channel beside the unit's 1 um does not keep the
ratio, so the sinks were scaled on the measured current, to W/L 12/8 for 7.0 uA at tt.

Overshoot figure and the clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The chop bench prints rrl_overshoot_pct, the peak of the integrator output's one-period
average past its final value after rrl_en rises, in percent of the step, never taken as
smaller than 1 mV. In attempt 5 it read 0 to 1.5% in 29 of 31 samples. tt samples 5 and 7
read 37.8% and 10.6%, and ss_cold sample 7 gave no figure at all. In tt sample 5, rerun
with cint_on saved, cint_on dropped for one period (137.5 to 140 us), which isolates Cint.
The other two show the same jump of the integrator output (at 155 us and 295 us), so
those readings come from the clock generator, not from the loop's margin. In attempt 6
(commit bcedad6) no sample met such a glitch, and the figure read under 0.02% in all 32
samples.

On the drawn stage, before the clock generator's gated wake counter and four-cell chain
(``runs/input_stage_layout.md``), tt sample 5 read 17.0%. Its loop-off ripple was only
0.26 mV, so the integrator's step was under the figure's 1 mV floor and the 17.0% is an
excursion of 0.17 mV past the final value, not the response of a loop with a small phase
margin: every sample with a step of several millivolts read under 0.04% in the same run.
That run's waveforms no longer exist, so the excursion was not examined further. The floor
of 1 mV was left as it is. With the current clock generator the eight tt samples read
0.011 to 0.033% (``signoff sim signoff/espalto.toml chop --corner tt -j 2`` on commit 19f8895,
lowest loop-off ripple 1.13 mV).

In the second draws of commit 19f8895 (``runs/second_draws.md``) two ss_cold samples of seed
12 read 101% (sample 10) and 157% (sample 25). Their loop-off ripple is 0.28 and 0.10 mV, so
their integrator steps are 0.17 and 0.07 mV. In both, the one-period average of the
integrator output jumps by 1.2 and 1.6 mV in the first period after rrl_en rises, with the
same sign in both, and then decays to its final value without ringing, in 20 to 30 us. The
figure takes that jump against the 1 mV floor. A jump of that sign in a sample whose step is
larger than the jump reads as no overshoot at all, which is why the other 118 samples read
under 0.13%.

Cause, found by experiment on commit eb8feac (runs under ``build/ovs/``, not kept): the deck
that ``signoff sim signoff/espalto.toml chop --corner ss_cold --samples 2 --seed 12`` writes
was run again by hand with its seed set to 120025, which is sample 25 of that draw (it read
the same 156.5%), with the integrator's summing nodes and outputs saved. While rrl_en is low
the reset switches hold each single-ended integrator OTA at unity gain, and the equalising
switch MNrst_eq/MPrst_eq ties the two outputs together, so the two OTAs' offsets pull against
each other and the differential output sits at -0.10 mV. Within 0.5 us of the release each
output steps to its own OTA's offset: the summing nodes' difference is -1.79 mV just after
the release and -1.74 to -1.76 mV for the rest of the run, which is the two OTAs' offset
difference, and the output steps with it to -1.84 mV. The loop then takes the output to its
final value (-0.16 mV, one-period mean) in about 20 us without ringing. The same deck with the
equalising switch's gates held off (its devices kept, so that the mismatch draw is the same)
has no step at the release, because the outputs already sit at -1.98 mV in reset, and reads
0.03%; but its loop-off ripple grows from 0.107 to 3.13 mV, because Gm3 then sees the OTAs'
offset difference while the loop is off. So the step is the loop's true starting point, not
its margin, and not the reset switches' charge. The equalising switch stays: it keeps the
loop-off ripple of the test mode the amplifier's own.

Fix, in the figure (commit 173cc90): the overshoot is the loop's margin, so it is now taken
from where the loop starts, the mean of the first whole chopper period after rrl_en rises,
and the step at the release is printed beside it as ``rrl_release_step_mv`` (that mean
against the mean of the period before rrl_en rose, so that in a sample with a large loop
step it also holds what the loop moved within that period). The 10% bar and the 1 mV floor
are unchanged, and rrl_settle_us still counts from rrl_en. Sample 25 now reads 0.0043% with a
release step of -1.63 mV, and the four second draws of 30 on commit 173cc90 read under 0.13%
on all 120 samples (``runs/second_draws.md``). The synthetic case
``tests/cases/chop_release.txt`` holds such a step at release, past the final value, and must
read no overshoot.

Noise margin at ss_hot
----------------------
The noise row read 34.55 nV/rtHz at ss_hot (commit 3a438dc), against 33 nV/rtHz wanted
before the stage is drawn. A .noise run of the noise bench's deck at 200 kHz with the device
listing (pts_per_summary) showed that the 1 um NMOS sinks were flicker-dominated at 200 kHz.
The CMFB sinks went from W/L 4/1 to 8/4 (with their CMFB mirror diode at 4/4), the fixed sinks
from 0.8/1 to 1.6/4, and the PMOS mirrors on vbp to L = 2 um at half the W/L, so that the fold
sources run at a higher Vdsat and a lower gm. The fold sources now give 54 uA at tt, 7 uA a side
more for the wider Gm3. vcn rose by about 0.08 V (bias diode W/L 0.5/5.5) so that the longer
sinks keep 0.12 V of saturation margin at every corner.

Input-referred density at 200 kHz and ss_hot, one device of each pair (nV/rtHz):

============================  =====================  ======================
Contributor                   Before (3a438dc)       After (6fc5376)
============================  =====================  ======================
Rin body, each                19.43                  19.43
bridge arm, each              4.97                   4.97
input pair MI1                6.74                   6.79
CMFB sink MR1                 7.46 (6.82 flicker)    4.08
fold source MF1               5.22                   4.35
Rin head, each                3.95                   3.95
fixed sink MS1                3.68                   1.39
CH1 native switch MC1N        2.29                   2.29
Gm3 sink                      2.25                   2.25
second stage M1               1.93                   1.91
total at 200 kHz              34.76                  33.05
============================  =====================  ======================

The "after" column is with the first release's ripple loop (Gm3 at 2.5 uA a side), where the
CMFB sinks still carry the 7 uA a side that the wider Gm3 later takes. With the ripple loop of
attempt 6 the Gm3 sinks read about 2.0 nV/rtHz each, and the noise row reads 32.94 nV/rtHz at
ss_hot (``signoff sim signoff/espalto.toml noise --corner ss_hot --schematic`` on the ripple-loop
branch at commit bcedad6). The resistors alone give 29.9 nV/rtHz there, so the amplifier's
share is about 13.5 nV/rtHz.

Output common-mode spread
-------------------------
The output common mode spreads by up to 70 mV over the mismatch samples. The CMFB amplifier is
one transconductance stage without an integrator. Its loop holds the sink current that the
fold branch needs, and the common-mode voltage error is whatever steers the CMFB pair to give
that current. At tt the CMFB pair runs at 4.7 uA a side with gm = 93 uS, and each input-stage
sink is twice the mirror diode, so the error is about 10 mV for every microampere that a
sample's fold sources, tail and sinks ask of the CMFB sinks (a .op of the noise bench's deck at
tt, commit 03b079a). Mirror mismatch of 2 to 3 uA a side gives the observed 20 to 40 mV each way.
A second gain stage in the CMFB would remove it. Until then the converter's input range must
take VDD/2 plus or minus 70 mV.

Cascode pair without end dummies
--------------------------------
The first draw of the input stage placed the NMOS cascodes MQ1 and MQ2 as a bare pair of
fingers, while the tail, fold-source and sink arrays had a dummy at each end. The outer
finger of each cascode then saw a different poly and diffusion neighbourhood from its
inner side. The MQ row now has four fingers, a dummy with gate, source and drain on vss at
each end and MQ1 and MQ2 in the middle. DRC and LVS of ``signoff/input_stage.toml`` pass on
it, since the shorted dummies are dropped before the match.

CMFB sinks drawn as narrow fingers
----------------------------------
The drawn sink row interdigitates MR1 and MR2 with MS1 and MS2, so each MR is five parallel
1.6 um fingers where the schematic has one 8 um device (nf = 1). LVS merges the fingers and
passes, but the narrow fingers carry less current at the same gate voltage. At tt the CMFB
loop sets vcmfb to 0.7524 V on the extracted stage against 0.7333 V on the schematic, and
the schematic with nf = 5 on MR1 and MR2 reads 0.7522 V (``.op`` of the noise bench's deck).
The CMFB loop absorbs the difference in the whole circuit. The schematic now has nf = 5 on
MR1 and MR2, so that its simulation matches the drawn sinks. The offset bench of
``signoff/input_stage.toml`` holds vcmfb at the extracted value, the one that the whole
circuit sets around the drawn stage.

Clock trunks beside one summing node
------------------------------------
In the first draw each chopper phase had one m3 trunk next to the centre line (ph1 left,
ph2 right), and each clock track lay next to the last signal track of the channel above
it. The layout was mirrored geometrically, but with ph1 and ph2 exchanged, which is not
the chopper's electrical symmetry. In the extraction ph1 coupled 0.86 fF to gp and 0.44 fF
to gn, and ph2 the reverse. Every phase edge then kicked the pair's gates differentially,
and CH2 demodulated the kicks to a DC offset and a ripple that the ripple loop cannot
remove. The chop bench at tt read 2.7 to 21.5 uV of offset in all eight samples (against
-7.7 to 9.7 uV with the schematic stage), a loop-on ripple of 45 to 63 uV, and 13.4 dB of
ripple reduction on sample 5, whose loop-off ripple is only 0.27 mV.

Each phase (ph1, ph2, ph1_b, ph2_b) now has a trunk on both sides of the centre line, and
a vdd or vss track closes every channel group that lies above a clock track. Each clock
couples to the two nets of a pair within 0.03 fF, the offset at tt reads -7.1 to 11.4 uV,
the loop-on ripple 6.5 to 19 uV, and the least ripple reduction 32.0 dB on sample 5. The
offset bench of ``signoff/input_stage.toml`` is a DC sweep with the choppers held, so it
sees no coupling capacitance and read the same -0.015 uV at tt before and after the
change. Only a transient with the choppers running can show this error.

Outputs at the supply in one ss_cold sample
-------------------------------------------
In the second draws on commit 19f8895 (``runs/second_draws.md``), ss_cold sample 1 of seed
12 settled with both outputs at 1.618 V and read -1.18 dB of ripple reduction. Its operating
point already holds that state, and a ``.nodeset`` of the outputs and m nodes at their normal
values leads back to it, so this sample has no normal operating point at all. In the state
found, the PMOS cascodes of each half carry only 0.70 and 0.96 uA, against 5.3 uA in sample 2
of the same draw. The fixed and CMFB sinks then pull o1 and m to vss, the second stage turns
off, and its PMOS loads take both outputs to the supply. The CMFB cannot help: its sinks are
already near zero, and the fixed sinks alone ask more than the cascodes give. Removing the
CMFB pair's diode load on the sense side, so that its tail follows vsense, left the same
state.

The fold branch is the small difference of large currents: in sample 2 the eight fold-source
fingers of a half give about 44 uA, and the pair takes about 33 uA and Gm3 about 7 uA of it. The fold sources are
mirrored from the vbp diode MP1, but the tail and the Gm3 sinks from the vbn diode MN2, a
single 2/1 device fed by the 4/2 PMOS MP2. In sample 1 two of the four tail fingers carried
19.8 and 20.7 uA against 16.4 and 16.5 uA in sample 2, and the fold-source fingers 14% more, so the mismatch of MN2
against the tail and of MP2 against MP1 had moved the ratio of tail to fold sources by 8%,
which the 8 uA of fold-branch margin cannot absorb.

MN2 is now two 2/1 units (W = 4, nf = 2) and MP2 two 4/2 units (W = 8, nf = 2), so the vbn
reference carries 10 uA at the unit's current density. The operating points of the chop
deck over seeds 120001 to 120040 at ss_cold (``runs/bias_spread.md``) show that the smaller
half's fold-branch current now spreads with a standard deviation of 1.42 uA against 1.96 uA,
and its lowest value is 3.6 uA against 0.70 uA. Widening the single devices instead (MP2
W = 8 and MN2 W = 4, each of one finger) moved the mean from 7.2 to 13.2 uA, a change of the
nominal ratio rather than of the spread (most likely the kit's width bins, which were not
looked up), so the units keep their width per finger. Four units would bring the spread down
to 1.14 uA but cost 9 uA more supply current. In the same operating points the two units
raise the mean supply current at ss_cold from 191.3 to 197.1 uA; with them iq_active reads
211.4 uA at tt in CI's run on commit 6c5543e (``runs/signoff.md``), against the 240 uA row.

Supply bench slowed by the sequencer's cells
--------------------------------------------
The supply bench now holds ``espalto`` with the sequencer's synthesised netlist of 76 kit
cells from their extracted layout, so that its leakage is in the power-down row. The
number of time points stayed the same, but each run took about 440 CPU seconds against
100 s before, because the cells triple the devices that every time point evaluates. The
bench now enters power-down at 40 us instead of 100 us, reads the active current from 20
to 40 us and the power-down current from 140 to 160 us, 100 us after pd. A run with more
windows (a ``signoff sim`` run of a copy of the supply bench at tt and ff_hot, pd at 60 us) showed the active
current already settled 20 us after start, and the power-down current at ff_hot within
0.1 nA of its value 100 us later (127.42 nA against 127.38 nA). The sequencer adds 0.6 nA
at tt and 7 nA at ff_hot to the power-down current (29.05 to 29.70 nA and 120.36 to
127.31 nA in the 300 us form of the bench).

Unknown sequencer outputs at time zero in Icarus
------------------------------------------------
The first sequencer benches asserted pd and rst_n at time 0, and Icarus left the outputs
unknown, because the edge came before the flops' processes had started to wait for it. This
is a race of the simulation, not of the logic. The benches assert both at 1 ns, and check
the outputs 10 ns after each assertion so that the gate-level netlist passes too.

d_cosim doubles the time points
-------------------------------
The sequencer bench on the transistors (``signoff/sequencer.toml``) costs 181 to 227 CPU
seconds a corner for 236 us, against about 150 s planned. Over its first 20 us the deck took
3049 accepted time points, 1469 with the sequencer view replaced by resistors, and 2914 with
those resistors and one idle adc_bridge on a DC node. Any XSPICE event instance roughly
doubles the time points in ngspice 45, whatever the bridges' delays. The tolerances stay as
they are, so the bench is budgeted at its measured time.

Test switch kick at the end of a sequence
-----------------------------------------
When atest_en falls at the end of a test-mode sequence, the charge of the test switch moves
int_outp by about 1.5 mV. The output mean then moves by about -1.3 mV (13 uV at the input)
for the first tick in normal at tt, ss_cold and ss_hot, and the ripple loop corrects it
within a few ticks. No row sees it. A reading taken in the first ticks after a sequence
must wait for the loop.

Cint reconnected on the first tick in the whole core
----------------------------------------------------
The clock generator's own bench counts two ticks from wake to the rise of cint_on at every
corner. In whole-core runs of the model bench, cint_on rises on the first tick at tt and
ff_hot. At tt the falling-edge flop of the wake counter (wake_second) sets at the first clk
fall after wake with its D input low, and at ff_hot tick passes a full-swing pulse of
1.7 ns at that clk fall, which the counter takes as a tick. ss_cold and ss_hot count two. The
whole-core runs use a charge tolerance of 1e-15 C and the clock generator's bench 1e-16 C,
and a too coarse step across a clock edge has set kit latches wrongly before ("Kit flops and
clock gates in ngspice"), so the cause may be numerical, but this was not shown. The wake
rows are met either way, since the held correction is already on Cint. The model bench
counts the clk edges from wake to the rise of cint_on in its own transistor run and passes
that count to the model. The item stays open in ``signoff/pending``.

Model of the wake
-----------------
The model settles to first order at the closed-loop bandwidth of the ``.ac`` block run. The
transistors' settling tail is slightly slower (2.72 us against 2.65 us at tt), and the wake
delay fitted at 1% of the step absorbs the difference (0.69 us, against about 0.4 us for the
bias alone). After Cint is reconnected the transistors' averaged output wobbles by about
0.05 mV, which moves their 0.1% crossing by a few tenths of a microsecond, while the model
settles smoothly. The model bench's transistor wake starts in power-down instead of on the
supply ramp, stops the clock 10 us into the power-down and restarts it on whole periods
20.1 us before the wake. At tt it reads 21.764 us against 21.741 us from the wake bench, and
its transient takes 106 to 153 CPU seconds against 410 s for the wake bench's.

The ripple loop's own triangle
------------------------------
Each current buffer carries about 0.3 uA from a PMOS source and an NMOS sink, and their
mismatch dI is a DC current at the buffer output. CH3 turns it into a square at the chopper
frequency f into Cint, so each integrator output carries a triangle of

    Vpp = dI / (2 f Cint)

0.3 to 2.5 mV at Cint = 30 pF. While the integrator output drove Gm3 directly, Gm3 turned the
triangle into a fold-node current and CH2 turned that into an output ripple at 2f and a shift
of the output mean. On CI's draw of the third release (``runs/ripple_hold.md``, commit
ef853ad) the 400 kHz component with the loop on was larger than with the loop off on 30 of 32
samples, up to 409 uV at ss_cold, and the output mean moved by up to 14 uV at the input when
the loop turned on. That move was most of each sample's offset: the loop-off means lay within
3 uV of zero.

Hold before Gm3
---------------
A sample-and-hold now stands between each integrator output and Gm3's gate. A track capacitor
Ct follows the integrator output through ph1, and in ph2 it shares its charge with the hold
capacitor Ch on Gm3's gate, so Gm3 sees a staircase that steps once a period by

    dVh = k (Vt - Vh),  k = Ct / (Ct + Ch)

The loop's equilibrium is set by the net charge into Cint over a period, so the point of the
triangle that Ct samples (its end of ph1 vertex) only shifts the integrator's output, which the
loop takes up. Ch is 1 pF. The share switch leaves a charge that depends on the held voltage
(about 0.15 fC between the sides at 10 mV of pair offset), which on Ch is a square in step with
CH2 that the loop cannot see, under 3 uV at the input at 1 pF. Ct was first 3 pF (k = 3/4),
which left the sampled loop 10.6% of overshoot at ss_cold, where the loop is fastest (settling
in 9 to 34 us). At 6 pF (k = 6/7) the overshoot is 1.8 to 4.2% there.

Both switches of each path are in series with a cint_on switch, so nothing is tracked or
shared in power-down or after wake until Cint is reconnected. While int_rst is high, Ct is
tied to the reset integrator output and Ch to Ct, and two equalising switches join the sides,
so the chopping-off and ripple-loop-off states keep no correction. In the sequencer bench on
the transistors (3 mV of emulated pair offset, tt) the production test reads a raw offset of
3.02 mV with chopping off and a ripple reduction of 79.5 dB from the ripple-loop-off state,
and ``prod_raw_offset`` and ``prod_ripple_reduction`` hold both at every corner.

In power-down Ch keeps the correction, so Gm3 corrects from the first moment of wake. Pd turns
off Gm3's sinks, its sources fall and pull each gate through Cgs, a step of about 6 mV between
the sides at tt that reverses at wake, so the wake bench reads the hold nodes' droop from 10 us
after pd. Over the rest of the 1 ms it is 0.36 mV at tt and 0.63 mV at ff_hot (scratch runs of
the wake bench on the netlist of commit 74e8375). Ch's reset switch first came from the
integrator output, which collapses in power-down; from Ct it sees only the few millivolts
between Ct and Ch, and the droop at ff_hot fell from 0.86 to 0.63 mV.

With the hold the loop adds nothing at 400 kHz: on CI's draw the component with the loop on is
within a few microvolts of the loop-off one, the loop shift is about 1 uV but at ss_cold, and
the offsets lie within -2.3 to 6.1 uV (``runs/ripple_hold.md``).

400 kHz with the loop off
-------------------------
What is left at 400 kHz is there with the loop off as well, 6 to 150 uV on CI's draw. The
output steps by the same amount and sign at every chopper edge and decays at the closed loop's
bandwidth between edges, a sawtooth at 2f. It does not depend on the offset, so the ripple
loop cannot remove it. This note first put its source after CH2 (the fold nodes or the second
stage), reasoning that charge put in before CH1 would change sign with the phase. That was
wrong: the summing nodes sp and sn lie outside the chopped path, so charge put on them goes to
the output through Rf unchopped, and a charge of the same sign at both edges is a sawtooth at
2f. The experiments of "The 200 kHz floor after the hold" found the source in the drawn input
stage's unequal capacitance, most of it on sp and sn: with every capacitor of the extraction set
equal to its mirror the 400 kHz component fell from 20.0 uV to zero without mismatch and from
19.4 to 1.4 uV on tt sample 8. The aim of 20 uV on every sample is
missed, and ``ripple_2f`` stays in ``signoff/pending`` with the figures of CI's run. The model
carries it as an output step at each chopper edge, read from the 2f component of the model
bench's own settled transistor run.

Wake tail through the hold's staircase
--------------------------------------
At tt the wake slowed from 21.7 to 31.5 us. The output mean is independent of the correction
while the correction stands still, because the uncorrected offset is chopped. A correction
that steps once a period is not: in the period in which Gm3's gate moves by dVh, the two
phases see different offsets, and the output mean carries about half the step. After wake,
Cint is reconnected while the output is still settling (one tick after wake at tt, see "Cint
reconnected on the first tick in the whole core"), and the charge that the output's movement
sends through Cs moves the integrator by about 1.5 mV, 2% of its correction at 3 mV of pair
offset. The loop takes that back over about 40 us in small steps, and their half steps hold the
output 0.1 to 0.2 mV off its final value, at the edge of the 0.1% band. Before the hold the
same kick moved the correction smoothly and left the output mean alone.

The model now holds the correction on the hold nodes, shares it once a period as phase 2
starts, and lets Cint integrate the demodulated output movement,

    d(correction) = rrl_sense x s(t) x d(vout) / gain,   rrl_sense = sense x abs(gain) / gm1

where s(t) is +1 in phase 1 and -1 in phase 2 and sense is the block run's Gm3 current per
output slope, so the loop and the reconnection kick follow from one equation. Over a period
this gives the same loop speed as the earlier rrl_time_constant = Cm / sense within about 5%.
The model bench still reads 19.3 us at tt against the transistors' 27.0 us (28.6%), and 23.4
against 41.0 us at ss_hot (42.9%), against the 15% row, so the transistors' tail has a part
that the model does not carry yet (``espalto:spec:model_wake`` in ``signoff/pending``). Two
changes would shorten the tail itself: reconnecting Cint later, once the output has settled,
since the hold already carries the correction through the wake, or moving Gm3's gate in
smaller steps.

Offset from the feedback ratio
------------------------------
Each input arm is the bridge's 2.5 kOhm in series with Rin, so a side's feedback ratio is
beta = (Rin + 2.5k) / (Rin + 2.5k + Rf), about 1/101. The output common mode sits dVcm from the
bridge's VDD/2, and a relative difference d between the two sides' ratios puts

    Vos = d x dVcm / 101

at the input. In the kit's continuous models each res_high_po draws a body term of 0.0206 /
sqrt(W L) and a head term of 0.063 / sqrt(W), so d has a sigma of about 1.14% with Rin of 0.35 x
16.6 um, most of it from the heads. On CI's draw with the hold (``runs/feedback_ratio.md``), the
same samples with the feedback resistors' mismatch removed moved the offset by 0.07 to 4.8 uV,
1.7 to 2.6 uV sigma a corner, against a whole offset of 1.4 to 2.5 uV sigma. The formula
predicts each sample's move within 0.6 uV. The term is therefore a main part of the offset
that the hold leaves, though small against the 30 uV limit: at 3 sigma of d and the largest
common-mode error seen so far (66 mV) it is about 22 uV.

The offset budget of the hold's circuit at 3 sigma is then the feedback term (up to 22 uV at
66 mV, 13 uV at ff_hot's measured 57 mV), and what is left with the feedback mismatch removed
(-2.8 to 3.5 uV on CI's draw at tt, ff_hot and ss_cold), and the sum stays inside 30 uV. A wider Rin (res_high_po_1p41 cuts the head term four times) and a common mode held
closer to VDD/2 would each shrink the term; neither is built yet, and ``feedback_ratio`` in
``signoff/pending`` holds it.

Other figures that moved with the hold
--------------------------------------
In CI's run on commit c82a551 three figures moved that the hold was not meant to touch. The
differential loop's phase margin reads 88 deg at every corner instead of 101 to 103, the
start-up from the supply ramp at ss_hot takes 87.7 us instead of 59.0, and the ripple-range
bench's offset at 10 mV of pair offset rose from 1.54 to 5.44 uV at ss_hot. The last is the
share switch's charge on Ch, larger than the 3 uV estimate. The first two were not traced yet.
Every one of them stays well inside its row.

The 200 kHz floor after the hold
--------------------------------
With the hold the loop-on ripple at 200 kHz is 7.5 to 26.5 uV at tt and 4.0 to 17.8 uV at
ss_cold on CI's draw (chop runs on commit 3796d12), whatever each sample's offset, and the
aim is 1.5 uV (Espalto architecture, "The 200 kHz floor"), under which the 20 dB row holds for every
sample whose loop-off ripple is 15 uV or more; the held-out sample of the review had 85 uV. The
experiments and attempts are in ``runs/ripple_attempts.md`` ("The floor after the hold: its
parts" and after); each ran on copies of the chop decks, which keep each sample's mismatch.

Quadrature path. The quadrature part does not come through the ripple loop. On tt sample 8
(25.6 uV in quadrature), feeding the loop its bias lines, the outputs, sp and sn, or its
phases through ideal buffers left it within 0.6 uV, and with Gm3's gates frozen on ideal
1 nF, so that the loop is only DC currents at the fold nodes, it stayed at -25.7 uV. It is the
main amplifier's own ripple, across the only direction in which a DC current at the fold
nodes can move the output. Its systematic part is the drawn input stage's unequal
capacitance: without mismatch the circuit keeps 11.3 uV (80 us decks) with the loop on; with
the schematic stage, or the extraction without its capacitors, or every capacitor of the
extraction set equal to its mirror (p and n nets swapped), none; with only the capacitors on
sp and sn made equal, 1.2 uV. The same unequal capacitance sets the 400 kHz component: with
equal capacitors it fell from 20.0 to 0 uV without mismatch and from 19.4 to 1.4 uV on tt
sample 8.

A charge q that a clock edge puts on one summing node, of alternating sign at the two edges,
is a current whose 200 kHz component has a peak of 4 f q; it flows through Rf and reaches the
output through H, the magnitude of the closed loop's response at 200 kHz against DC:

    V1 = 4 f q Rf H(f)

With Rf of 1.86 MOhm and H of 0.28 this is 0.42 mV per fC. A copy with 1 fF added from ph1
to sp (1.8 fC an edge) read 0.18 mV per fC with the loop off. The aim of 1.5 uV is then about
8 aC an edge, 4.6 aF of unequal coupling from a phase line. A charge of the same sign at both
edges gives the 2f sawtooth instead, the 400 kHz component of "400 kHz with the loop off".

dV. The in-phase part is the ripple loop's own error current Ie = 4 f Ceff dV (section
"Ripple-loop range and floor"). dV, the voltage between the summing nodes, is -1.6 to +1.9
mV on CI's draw. Attempt 8 set each sample's sum_n reference to cancel its own dV, a constant,
which is the best that a slow null loop could do: the in-phase part moved by 4.4 uV per mV of
dV at tt, 4.6 at ss_cold and 7.1 at ss_hot (3.1 by 4 f Ceff dV with Ceff of 7.6 fF), and the
worst sample of each corner moved from 26.5 to 28.7 uV at tt, 18.1 to 13.5 uV at ss_cold and
33.8 to 30.8 uV at ss_hot, since the worst samples are quadrature. An ideal continuous null loop
(1 uS into 10 pF) made it worse, up to 92 uV at ss_hot, because the summing nodes carry a
+/-0.27 mV square at 200 kHz (the buffers' mismatch current over the integrator amplifiers'
gm), which the loop integrated onto the reference; a real null loop must read both phases
alike. No dV loop is built: its best case leaves the worst samples within 5 uV of where they
are.

Layout. Attempts 9 and 10 drew the stage's m3 trunks on both sides of the centre line for every
net but the pairs, and attempt 10 also put sp and sn between gp and gn in CH1's channels. The
sum of the differences on sp against sn fell from 4.3 to 3.0 and 1.0 fF, but the floor did not
follow: attempt 9 gave 2.0 to 18.2 uV at tt and 3.4 to 24.8 uV at ss_cold, attempt 10 11.1 to
29.0 and 18.4 to 41.8 uV, with a new quadrature part of -18 to -38 uV at ss_cold. Neither is
kept. The sum of the differences does not rank the layouts, so a redraw is judged by the chop
bench.

Bound. With every capacitor of the stage equal to its mirror, dV at zero and CH1 as ideal
switches, CI's draw still reads 0.41 to 6.30 uV at tt and 0.22 to 4.86 uV at ss_cold, above
1.5 uV on 5 of 8 samples at each corner; without mismatch the same copy reads zero. The rest
is the random difference between the two sides' devices. The aim is out of reach of these
levers, and ``ripple_floor`` stays in ``signoff/pending`` with the committed design's figures.
A floor that low needs the edge charge itself removed, for example by a chopper whose two
phases move equal and opposite charge onto each summing node at every edge, or a notch that
reads the output only between the edges; neither was tried.
