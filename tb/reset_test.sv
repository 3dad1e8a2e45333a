// Phase generator reset test

`timescale 1ps / 1ps

module reset_test;

    localparam int TICK = 6250;
    localparam int HALF = TICK / 2;
    localparam int PERIOD = 16 * TICK;
    localparam int PERIODS = 12;
    localparam int OUTPUTS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_p = 1'bx;
    logic       comp_n = 1'bx;
    logic       psa, psap, dac_p, dac_z, dac_n, pd, fb, ph_s, ph, strobe;
    logic [1:0] code;

    phase_gen dut (
        .clk(clk), .rst_n(rst_n), .comp_p(comp_p), .comp_n(comp_n),
        .psa(psa), .psap(psap), .dac_p(dac_p), .dac_z(dac_z), .dac_n(dac_n),
        .pd(pd), .fb(fb), .ph_s(ph_s), .ph(ph), .strobe(strobe), .code(code)
    );

    wire [OUTPUTS-1:0] outputs = {psa, psap, dac_p, dac_z, dac_n, pd, fb, ph_s, ph, strobe, code};

    function automatic string name_of(int index);
        case (index)
            11: return "psa";
            10: return "psap";
            9: return "dac_p";
            8: return "dac_z";
            7: return "dac_n";
            6: return "pd";
            5: return "fb";
            4: return "ph_s";
            3: return "ph";
            2: return "strobe";
            1: return "code[1]";
            default: return "code[0]";
        endcase
    endfunction

    always #HALF clk = ~clk;

    // Comparators
    // They hold no state before their first strobe, so they stay unknown until then, and
    // afterwards decide 1.5 ns after each strobe from a fixed pseudo-random pattern.
    logic [7:0] pattern = 8'b1011_0010;

    always @(posedge strobe) begin
        #1500;
        {comp_p, comp_n} = pattern[1:0];
        pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    end

    // Record each output bit that is ever unknown while checking
    logic               checking = 1'b0;
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic check(string when);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (checking && $isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("reset: %s is %b at %0.3f ns, %s", name_of(i), outputs[i], $realtime / 1000.0, when);
            end
        end
    endtask

    always @(outputs) check("on a change");

    always @(clk) begin
        #1000;
        check("inside a half tick");
    end

    // Power-up reset, then a reset in the middle of the run
    initial begin
        #20300;
        rst_n = 1'b1;
        checking = 1'b1;
        $display("reset: released at %0.3f ns, checking %0d sample periods", $realtime / 1000.0, PERIODS);
        check("at the release");

        #(6 * PERIOD + 10 * TICK);
        rst_n = 1'b0;
        $display("reset: asserted again at %0.3f ns", $realtime / 1000.0);
        #1;
        check("just after assertion");
        #10000;
        rst_n = 1'b1;
        check("at the second release");

        #(PERIODS * PERIOD - 7 * PERIOD);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
