// Espalto real-number model

`timescale 1ns / 1ps

module espalto_model #(
    // signal path
    parameter real gain = 100.0,                 // closed-loop gain, bridge to output, V/V (signed)
    parameter real bandwidth = 58.0e3,           // closed-loop -3 dB bandwidth, Hz
    parameter real output_cm = 0.9,              // output common mode with the loops running, V
    parameter real feedback_resistance = 2.0e6,  // Rf, which holds each output in power-down, Ohm
    parameter real output_capacitance = 30.0e-12, // capacitance of each output in power-down, F

    // offsets, referred to the bridge
    parameter real offset_raw = 0.0,             // input-pair offset that the choppers move to fchop, V
    parameter real offset_fed_back = 0.0,        // share of the uncorrected offset that chopping leaves at DC, V/V
    parameter real offset_residual = 0.0,        // offset left with every loop running, V
    parameter real noise_density = 0.0,          // input noise density, V/rtHz (an estimate; 0 is noiseless)

    // ripple-reduction loop
    parameter real rrl_sense = 0.2,              // correction per volt of demodulated output movement at the input, V/V
    parameter real integrator_gain = 20.0,       // integrator differential output per volt of correction, V/V (signed)
    parameter real integrator_cm = 0.9,          // integrator output common mode, V
    parameter real cint_droop = 0.0,             // relative droop rate of the isolated Cint, 1/s
    parameter real hold_share = 6.0 / 7.0,       // Ct / (Ct + Ch), the share of a step that reaches Gm3 each period
    parameter real hold_droop = 0.0,             // relative droop rate of the isolated hold nodes, 1/s
    parameter real edge_kick = 0.0,              // output step at each chopper edge, which leaves a 2 fchop sawtooth, V

    // wake and supply
    parameter real wake_delay = 0.5e-6,          // from pd falling to the start of linear settling, s
    parameter real reconnect_ticks = 2.0,        // tick rises after wake until Cint is reconnected, count
    parameter real idd_active = 210.0e-6,        // supply current, normal mode, A
    parameter real idd_chop_off = 210.0e-6,      // supply current, chopping off, A
    parameter real idd_rrl_off = 210.0e-6,       // supply current, ripple loop off, A
    parameter real idd_pd = 30.0e-9,             // supply current, power-down, A

    parameter real time_step = 10.0e-9           // update step of the analog state, s
) (
    input  real  vdd,
    input  real  inp,
    input  real  inn,
    input  real  ibias,
    input  logic clk,
    input  logic pd,
    input  logic chop_en,
    input  logic rrl_en,
    input  logic atest_en,
    output real  outp,
    output real  outn,
    output real  atest,
    output real  idd,
    output logic tick
);

    localparam real PI = 3.14159265358979;

    // gate the tick clock on pd alone
    // The latch is open while clk is low, so tick only ever loses or gains whole pulses.
    logic tick_held;
    always_latch if (!clk) tick_held = !pd;
    assign tick = clk & tick_held;

    // gate the chopper clock on pd and chop_en
    // The clock stops low, which holds the choppers in phase 1.
    logic chop_held, clk_chop;
    always_latch if (!clk) chop_held = chop_en & !pd;
    assign clk_chop = clk & chop_held;

    // reset the integrators unless both loops are enabled
    logic int_rst;
    assign int_rst = !((chop_en & rrl_en) | pd);

    // reconnect Cint on a counted tick after wake
    integer wake_ticks;
    logic cint_on;
    initial wake_ticks = 0;
    always @(posedge tick or posedge pd)
        if (pd) wake_ticks <= 0;
        else if (wake_ticks < reconnect_ticks) wake_ticks <= wake_ticks + 1;
    assign cint_on = !pd && (wake_ticks >= reconnect_ticks);

    // time the bias start-up from pd falling
    realtime released_at;
    logic amplifier_on;
    initial released_at = 0.0;
    always @(negedge pd) released_at = $realtime;

    // analog state
    real vdiff, vcm;                // output, differential and common mode
    real correction;                // offset held on Cint, referred to the input
    real held;                      // correction on the hold nodes at Gm3's gates
    real uncorrected, chopped, error_in, target;
    real vdiff_before;              // output at the previous step, for the sensed movement
    real settle, relax, sigma;
    integer seed;

    initial begin
        vdiff = 0.0;
        vdiff_before = 0.0;
        vcm = 0.0;
        correction = 0.0;
        held = 0.0;
        seed = 1;
    end

    // share the tracked correction with Gm3's gates as phase 2 starts
    // Ct tracks the integrator through phase 1, so the step is the correction at that edge.
    always @(posedge clk_chop)
        if (cint_on && !int_rst) held = held + hold_share * (correction - held);

    // kick the output at both chopper edges
    always @(clk_chop) if (amplifier_on) vdiff = vdiff + edge_kick;

    // update the loops each time step
    always begin
        #(time_step * 1.0e9);
        amplifier_on = !pd && ($realtime - released_at >= wake_delay * 1.0e9);

        // ripple-loop correction, applied by Gm3 from the hold nodes
        uncorrected = offset_raw - held;

        // integrate the output movement, sensed through Cs and demodulated by CH3, on Cint
        // Any movement counts, so Cint also takes the output's settling after it is reconnected.
        if (int_rst) begin
            correction = 0.0;
            held = 0.0;
        end else if (cint_on && amplifier_on)
            correction = correction + rrl_sense * (clk_chop ? -1.0 : 1.0) * (vdiff - vdiff_before) / gain;
        else
            correction = correction * (1.0 - cint_droop * time_step);
        if (!cint_on) held = held * (1.0 - hold_droop * time_step);
        vdiff_before = vdiff;

        // chopped input offset: a square at fchop, or DC with the choppers held in phase 1
        chopped = (clk_chop ? -uncorrected : uncorrected);
        if (chop_held) chopped = chopped + offset_fed_back * uncorrected;
        error_in = chopped + offset_residual;
        if (noise_density > 0.0) begin
            sigma = noise_density / $sqrt(2.0 * time_step);
            error_in = error_in + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end

        // first-order closed loop, or the outputs held at the bridge through Rf
        if (amplifier_on) begin
            target = gain * (inp - inn + error_in);
            settle = 1.0 - $exp(-2.0 * PI * bandwidth * time_step);
            vdiff = vdiff + (target - vdiff) * settle;
            vcm = vcm + (output_cm - vcm) * settle;
        end else begin
            relax = 1.0 - $exp(-time_step / (feedback_resistance * output_capacitance));
            vdiff = vdiff + ((inn - inp) - vdiff) * relax;
            vcm = vcm + ((inp + inn) / 2.0 - vcm) * relax;
        end
        outp = vcm + vdiff / 2.0;
        outn = vcm - vdiff / 2.0;

        // test pin: the positive integrator output, else the tester's pull-down
        // Until Cint is reconnected the hold switch ties the output to its input, at the common mode.
        atest = atest_en ? integrator_cm + integrator_gain * (cint_on ? correction : 0.0) / 2.0 : 0.0;

        // supply current by mode
        if (pd) idd = idd_pd;
        else if (!chop_en) idd = idd_chop_off;
        else if (!rrl_en) idd = idd_rrl_off;
        else idd = idd_active;
    end

endmodule
