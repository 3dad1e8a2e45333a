// SMDAC phase generator

module phase_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,
    input  logic       comp_n,
    output logic       psa,
    output logic       psap,
    output logic       dac_p,
    output logic       dac_z,
    output logic       dac_n,
    output logic       pd,
    output logic       fb,
    output logic       ph_s,
    output logic       ph,
    output logic       strobe,
    output logic [1:0] code
);

    logic [3:0] tick;
    logic [3:0] next_tick;
    logic       decision_p;
    logic       decision_n;
    logic       select_p;
    logic       select_z;
    logic       select_n;
    logic       release_dac;

    // Every phase is registered from the tick it will hold after this edge.
    assign next_tick = tick + 4'd1;

    // Tick counter and rising-edge phases
    // Reset parks the counter in tick 15, so the first rising edge after
    // release starts tick 0 with every phase low before it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick   <= 4'd15;
            psa    <= 1'b0;
            psap   <= 1'b0;
            pd     <= 1'b0;
            fb     <= 1'b0;
            ph     <= 1'b0;
            strobe <= 1'b0;
        end else begin
            tick   <= next_tick;
            psa    <= next_tick <= 4'd5;
            psap   <= next_tick <= 4'd4;
            pd     <= next_tick == 4'd7;
            fb     <= next_tick >= 4'd7 && next_tick <= 4'd14;
            ph     <= next_tick >= 4'd9 && next_tick <= 4'd14;
            strobe <= next_tick == 4'd15;
        end
    end

    // Top-plate join on the falling edge
    // A single-edge flop cannot also fall on the rising edge that ends
    // tick 14, so ph_s opens on the falling edge in tick 14, half a tick
    // before ph. The summing node is then frozen before the a plates let go.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            ph_s <= 1'b0;
        else
            ph_s <= tick >= 4'd8 && tick <= 4'd13;
    end

    // Comparator capture
    // The only flops that see the asynchronous comparators. They load on the
    // falling edge in tick 15 only, so they read (0,0) until the first strobe.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision_p <= 1'b0;
            decision_n <= 1'b0;
        end else if (strobe) begin
            decision_p <= comp_p;
            decision_n <= comp_n;
        end
    end

    // DAC selects and code at tick 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            select_p <= 1'b0;
            select_z <= 1'b0;
            select_n <= 1'b0;
            code     <= 2'b01;
        end else if (next_tick == 4'd0) begin
            select_p <= decision_p && !decision_n;
            select_z <= decision_p == decision_n;
            select_n <= decision_n && !decision_p;
            code     <= decision_p && !decision_n ? 2'b10
                      : decision_n && !decision_p ? 2'b00 : 2'b01;
        end else if (next_tick == 4'd7) begin
            select_p <= 1'b0;
            select_z <= 1'b0;
            select_n <= 1'b0;
        end
    end

    // DAC release on the falling edge in tick 6
    // The next stage's track switch opens on the rising edge that ends psa. Releasing the
    // b plates half a tick later keeps their charge kick out of the residue it samples.
    // release_dac is high from before the selects clear at tick 7 until after, so the
    // gated outputs cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            release_dac <= 1'b0;
        else
            release_dac <= tick == 4'd6;
    end

    assign dac_p = select_p && !release_dac;
    assign dac_z = select_z && !release_dac;
    assign dac_n = select_n && !release_dac;

endmodule
