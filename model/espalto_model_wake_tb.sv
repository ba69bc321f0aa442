// Espalto model wake testbench

`timescale 1ns / 1ps

module espalto_model_wake_tb #(
    parameter real supply = 1.8,             // V
    parameter real imbalance = 2.5e-3,       // bridge signal, inp - inn, V
    parameter real period = 5.0e-6,          // clk period, s
    parameter real t_release = 5.1e-6,       // first fall of pd, s
    parameter real t_pd = 100.0e-6,          // rise of pd, s
    parameter real t_wake = 1100.1e-6,       // wake, fall of pd, s
    parameter real t_clock_stop = 110.0e-6,  // clk held low from here, s
    parameter real t_clock_restart = 1080.0e-6, // clk runs again from here, s
    parameter real t_end = 1200.0e-6,        // s
    parameter real sample_step = 20.0e-9     // waveform sample step, s
);

    real vdd, inp, inn, ibias;
    logic clk = 1'b0, pd = 1'b1, chop_en = 1'b1, rrl_en = 1'b1, atest_en = 1'b0;
    real outp, outn, atest, idd;
    logic tick;

    espalto_model dut (.*);

    // bridge, bias and enables
    initial begin
        vdd = supply;
        inp = supply / 2.0 + imbalance / 2.0;
        inn = supply / 2.0 - imbalance / 2.0;
        ibias = 5.0e-6;
    end

    // power-down sequence
    initial begin
        #(t_release * 1.0e9) pd = 1'b0;
        #((t_pd - t_release) * 1.0e9) pd = 1'b1;
        #((t_wake - t_pd) * 1.0e9) pd = 1'b0;
    end

    // clock on whole periods, held low between stop and restart
    // Each period is placed from its own index, so no rounding builds up over the run.
    real edge_time;
    initial begin
        for (int k = 0; k * period < t_end; k++) begin
            edge_time = k * period;
            if (edge_time >= t_clock_stop && edge_time < t_clock_restart) continue;
            #(edge_time * 1.0e9 - $realtime) clk = 1'b1;
            #(period * 0.5e9) clk = 1'b0;
        end
    end

    // write the waveform in ngspice's wrdata form
    integer file;
    initial begin
        file = $fopen("model_wake.txt", "w");
        $fdisplay(file, "time vout vcm vint idd cint_on");
        forever begin
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %0d", $realtime * 1.0e-9, outp - outn, (outp + outn) / 2.0,
                      dut.integrator_gain * dut.correction, idd, dut.cint_on);
            if ($realtime >= t_end * 1.0e9) begin
                $fclose(file);
                $finish;
            end
            #(sample_step * 1.0e9);
        end
    end

endmodule
