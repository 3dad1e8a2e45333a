// SMDAC model testbench: full-scale steps and a coherent tone

`timescale 1ns / 1ps

module model_bench;

    localparam real HALF_TICK = 3.125;
    localparam real PERIOD = 100.0;
    localparam real HOLD_TIME = 37.5;
    localparam real STOP_TIME = 300.0;
    localparam int STEPS = 3;

    logic clk_free = 1'b0;
    logic clk_en = 1'b1;
    logic clk;
    logic rst_n = 1'b0;
    logic psa, psap, dac_p, dac_z, dac_n, pd, fb, ph_s, ph, strobe;
    logic comp_p, comp_n;
    logic [1:0] code;
    real vin = 0.0;
    real vout;

    string out_path;
    int out_file;
    int samples = 1024;
    int warmup = 8;
    int tone_bin = 943;
    real amplitude = 0.891251;
    int period = -1;
    int input_period = 0;

    // Hold record of the last period
    real rise_time, fall_time, nominal, final_value, held;
    logic stretched;

    assign clk = clk_free & clk_en;

    phase_gen logic_core (
        .clk(clk), .rst_n(rst_n), .comp_p(comp_p), .comp_n(comp_n),
        .psa(psa), .psap(psap), .dac_p(dac_p), .dac_z(dac_z), .dac_n(dac_n),
        .pd(pd), .fb(fb), .ph_s(ph_s), .ph(ph), .strobe(strobe), .code(code)
    );

    smdac_model stage (
        .psa(psa), .psap(psap), .pd(pd), .fb(fb), .ph_s(ph_s), .ph(ph), .strobe(strobe),
        .dac_p(dac_p), .dac_z(dac_z), .dac_n(dac_n),
        .vin(vin), .comp_p(comp_p), .comp_n(comp_n), .vout(vout)
    );

    // 160 MHz bench clock, first rising edge at 3.125 ns
    always #(HALF_TICK) clk_free = ~clk_free;

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_bench: no +out=FILE");
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "model_bench: cannot write %s", out_path);
        $fdisplay(out_file, "# period rise_ns fall_ns nominal_v final_v held_v decision residue_v stretched");
        $display("model_bench: %0d step periods, then %0d + %0d tone samples in bin %0d", STEPS, warmup, samples, tone_bin);
        #19.5 rst_n = 1'b1;
    end

    // Input: +FS, -FS and +FS in the step periods, then the tone
    function automatic real step_level(input int index);
        return index % 2 == 0 ? 1.0 : -1.0;
    endfunction

    // The next period's input applies from the reset in tick 7.
    always @(posedge clk_free or negedge clk_free) begin
        if (input_period < STEPS)
            vin = step_level(input_period);
        else
            vin = amplitude * $sin(2.0 * 3.14159265358979 * tone_bin / samples * $realtime / PERIOD);
    end

    always @(posedge pd) input_period = input_period + 1;

    always @(posedge psa) period = period + 1;

    // Hold: nominal end, stretch and final value
    always @(posedge ph) begin
        rise_time = $realtime;
        stretched = period >= 1 && period < STEPS;
        fork
            begin
                #(HOLD_TIME) nominal = vout;
            end
        join_none
        repeat (3) @(posedge clk);
        if (stretched) begin
            @(negedge clk);
            #0.5 clk_en = 1'b0;
            #(STOP_TIME) clk_en = 1'b1;
        end
        repeat (2) @(posedge clk);
        #(2 * HALF_TICK - 1.0) final_value = vout;
    end

    always @(negedge ph) begin
        fall_time = $realtime;
        held = vout;
    end

    // One line for each hold, once its residue is out
    always @(negedge psa) begin
        if (period >= 1)
            $fdisplay(out_file, "%0d %.4f %.4f %.9f %.9f %.9f %0d %.9f %0d", period - 1, rise_time, fall_time,
                      nominal, final_value, held, decision(code), vout, stretched);
        if (period == STEPS + warmup + samples) begin
            $fclose(out_file);
            $display("model_bench: done at %.1f ns", $realtime);
            $finish;
        end
    end

    function automatic int decision(input logic [1:0] bits);
        return bits == 2'b10 ? 1 : bits == 2'b00 ? -1 : 0;
    endfunction

endmodule
