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
With ngspice's default trapezoidal steps, the kit's dfrtp_1, dfrbp_2 and dlclkp cells
toggled falsely in some mismatch samples at ss_cold: a flop with its D input held high
changed state every half period, and cint_on with it, which isolated Cint at random. A
run of the same cells with reltol 1e-5 showed no fault, so the fault is numerical. Gear
integration (``method=gear`` in the sign-off configuration) removed it in the eight
ss_cold samples of the chop bench, where every flop and gate then counted its edges
right, at the cost of 40 to 80% more CPU time. The kit's cell netlists carry no
junction areas, so their internal nodes have almost no capacitance, which is the likely
reason. In the clock generator's own bench the opposite holds: with Gear its flops toggle
after chop_en changes, and with trapezoidal steps of at most 5 ns and chgtol 1e-16 they
do not, so that bench keeps those settings (``benches/blocks.toml``). Even then it shows
a 1 ns glitch on the gated chopper clock at the first clk edge after pd falls. This
stays open in ``signoff/pending`` until the cells are simulated from their extracted
layout.

Start-up of the clock gate
--------------------------
The kit's latches start from an operating point in which their state is arbitrary, so
the first two chopper periods can hold a glitch and cint_on can toggle once. Every
measurement window starts at least 60 us later.
