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
At ff_hot the second wake flop takes its D of 1 at the clk fall after the first tick,
inside a step of about 3 ns as that edge starts, instead of at the second tick. cint_on
then rises half a tick early after each wake, and the bench reads cint_on_delay_cycles
-1. The same deck with trtol 1 sets cint_on on the second tick. Two changes were tried at
ff_hot and did not mend it: a clkdlybuf4s50_1 on the flops' clock, and a dlxtn_1 latch
between the two flops, with and without a delayed gate. The rows stay open in ``signoff/pending``.
In the chop bench pd stays low, so the counter only counts its two ticks from the
operating point. Every sample of a draw of 30 at ss_cold (seed 11) counts its 48 ticks and
holds cint_on high after 60 us (``runs/clockgen_draws.md``).

Start-up of the clock gate
--------------------------
The kit's latches start from an operating point in which their state is arbitrary, so
the first two chopper periods can hold a glitch and cint_on can toggle once. Every
measurement window starts at least 60 us later.
