// Espalto model in test mode

`timescale 1ns / 1ps

module espalto_model_test_tb #(
    parameter real supply = 1.8,             // V
    parameter real offset_raw = 3.0e-3,      // input-pair offset of the part, V
    parameter real offset_residual = 4.0e-6, // offset left with every loop running, V
    parameter real period = 5.0e-6,          // clk period, s
    parameter real t_reset = 2.6e-6,         // rise of rst_n, s
    parameter real t_strobe = 52.5e-6,       // rise of tm_strobe, s
    parameter real t_end = 300.0e-6,         // s
    parameter real sample_step = 20.0e-9     // record sample step, s
);

    real vdd, inp, inn, ibias;
    logic clk = 1'b1, pd = 1'b0, rst_n = 1'b0, tm_strobe = 1'b0;
    logic chop_en, rrl_en, atest_en, tick;
    real outp, outn, atest, idd;

    espalto_model #(.offset_raw(offset_raw), .offset_residual(offset_residual)) model (.*);
    espalto_seq sequencer (.tick, .pd, .rst_n, .tm_strobe, .chop_en, .rrl_en, .atest_en);

    // balanced bridge and bias
    initial begin
        vdd = supply;
        inp = supply / 2.0;
        inn = supply / 2.0;
        ibias = 5.0e-6;
    end

    // clock, reset and one strobe
    always #(period * 0.5e9) clk = ~clk;

    initial begin
        #(t_reset * 1.0e9) rst_n = 1'b1;
        #((t_strobe - t_reset) * 1.0e9) tm_strobe = 1'b1;
        #(period * 3.0e9) tm_strobe = 1'b0;
    end

    // record the part as a tester would, in ngspice's wrdata form
    integer file;
    initial begin
        file = $fopen("model_test.txt", "w");
        $fdisplay(file, "time vout atest");
        forever begin
            $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1.0e-9, outp - outn, atest);
            if ($realtime >= t_end * 1.0e9) begin
                $fclose(file);
                $finish;
            end
            #(sample_step * 1.0e9);
        end
    end

endmodule
