// SMDAC stage real-number model

`timescale 1ns / 1ps

module smdac_model (
    input  logic psa, psap, pd, fb, ph_s, ph, strobe,
    input  logic dac_p, dac_z, dac_n,
    input  real  vin,            // differential input, V
    output logic comp_p, comp_n, // comparator decisions, taken on the rising strobe
    output real  vout            // differential output, V
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 0.05;
    localparam int PARAMETERS = 19;

    // Nominal values, from the model testbench at typical; used only when no +params file is given
    real cs            = 2.0e-12;   // sampling capacitor, F
    real cfs           = 1.0e-12;   // flip-around capacitor, F
    real cff           = 1.0e-12;   // feedback capacitor, F
    real cp            = 1.4e-12;   // virtual-ground parasitic, F
    real cap_mismatch  = 2.1e-4;    // relative sigma of a 1 pF capacitor, scaled by 1/sqrt(C)
    real a0_hold       = 4340.0;    // opamp DC gain in the hold
    real fu_hold       = 143.0e6;   // opamp unity-gain frequency in the hold, Hz
    real p2_hold       = 109.0e6;   // second pole in the hold, Hz
    real a0_residue    = 3170.0;
    real fu_residue    = 148.0e6;
    real p2_residue    = 107.0e6;
    real slew          = 110.0e6;   // differential output slew rate, V/s
    real vref          = 1.0;       // DAC reference, V
    real threshold_p   = 0.247;     // comparator thresholds, V
    real threshold_n   = -0.247;
    real kelvin        = 300.15;
    real noise_hold    = 133.0e-6;  // opamp and switch noise at the output in the hold, V rms
    real noise_residue = 138.0e-6;  // the same in the residue, V rms
    real seed          = 1;

    // Loop state
    typedef enum {OPEN, HOLD, RESIDUE} loop_t;
    loop_t loop;
    real vg;            // virtual ground
    real v1;            // opamp dominant node
    real charge;        // charge on the virtual-ground node
    real c_out;         // capacitance from vg to vout
    real c_plate;       // capacitance from vg to the DAC plates
    real c_node;        // every capacitance on vg
    real v_noise;       // opamp input noise, held for one phase
    real sampled;       // sampled input
    real flip_charge;   // charge of Cfs while its plates float
    logic floating;     // Cfs floats between the hold and the residue
    real last_time;     // ns
    real a0, omega_u, omega_2, slew_input;

    // One random stream for each source, so the order of events draws nothing differently
    typedef enum {MISMATCH, SAMPLING, RESET, HOLD_NOISE, RESIDUE_NOISE} stream_t;
    longint unsigned streams [5];

    initial begin
        loop = OPEN;
        vg = 0.0;
        v1 = 0.0;
        charge = 0.0;
        c_out = 0.0;
        c_plate = 0.0;
        c_node = 1.0e-12;
        v_noise = 0.0;
        sampled = 0.0;
        flip_charge = 0.0;
        floating = 1'b0;
        last_time = 0.0;
        vout = 0.0;
        comp_p = 1'b0;
        comp_n = 1'b0;
        read_parameters();
        streams[MISMATCH] = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        streams[SAMPLING] = 64'hbf58476d1ce4e5b9 ^ longint'(seed);
        streams[RESET] = 64'h94d049bb133111eb ^ longint'(seed);
        streams[HOLD_NOISE] = 64'h2545f4914f6cdd1d ^ longint'(seed);
        streams[RESIDUE_NOISE] = 64'hd6e8feb86659fd93 ^ longint'(seed);
        draw_mismatch();
        select_opamp(HOLD);
    end

    // Parameter file
    task automatic read_parameters();
        string path, name;
        int fd, found, index;
        longint unsigned seen;
        real value;
        if (!$value$plusargs("params=%s", path))
            return;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "smdac_model: cannot open parameter file %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            found = $fscanf(fd, "%s %f\n", name, value);
            if (found != 2)
                $fatal(1, "smdac_model: unreadable line in %s", path);
            index = set_parameter(name, value);
            if (index < 0)
                $fatal(1, "smdac_model: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "smdac_model: parameter %s given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(fd);
        if (seen != (64'd1 << PARAMETERS) - 1)
            $fatal(1, "smdac_model: %s misses parameters (found mask %h)", path, seen);
    endtask

    // Every parameter by name; returns its index, or -1 for an unknown name
    function automatic int set_parameter(input string name, input real value);
        if (name == "cs") begin cs = value; return 0; end
        if (name == "cfs") begin cfs = value; return 1; end
        if (name == "cff") begin cff = value; return 2; end
        if (name == "cp") begin cp = value; return 3; end
        if (name == "cap_mismatch") begin cap_mismatch = value; return 4; end
        if (name == "a0_hold") begin a0_hold = value; return 5; end
        if (name == "fu_hold") begin fu_hold = value; return 6; end
        if (name == "p2_hold") begin p2_hold = value; return 7; end
        if (name == "a0_residue") begin a0_residue = value; return 8; end
        if (name == "fu_residue") begin fu_residue = value; return 9; end
        if (name == "p2_residue") begin p2_residue = value; return 10; end
        if (name == "slew") begin slew = value; return 11; end
        if (name == "vref") begin vref = value; return 12; end
        if (name == "threshold_p") begin threshold_p = value; return 13; end
        if (name == "threshold_n") begin threshold_n = value; return 14; end
        if (name == "kelvin") begin kelvin = value; return 15; end
        if (name == "noise_hold") begin noise_hold = value; return 16; end
        if (name == "noise_residue") begin noise_residue = value; return 17; end
        if (name == "seed") begin seed = value; return 18; end
        return -1;
    endfunction

    // Random numbers: xorshift64* and Box-Muller
    function automatic real uniform(input stream_t stream);
        longint unsigned state;
        state = streams[stream];
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        streams[stream] = state;
        return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input stream_t stream);
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        return radius * $cos(2.0 * PI * uniform(stream));
    endfunction

    // Capacitor mismatch, one draw a side, differential value the mean
    function automatic real mismatched(input real capacitance);
        real sigma;
        sigma = cap_mismatch * $sqrt(1.0e-12 / capacitance);
        return capacitance * (1.0 + sigma * (gaussian(MISMATCH) + gaussian(MISMATCH)) / 2.0);
    endfunction

    task automatic draw_mismatch();
        cs = mismatched(cs);
        cfs = mismatched(cfs);
        cff = mismatched(cff);
    endtask

    // Opamp of one loop state
    task automatic select_opamp(input loop_t state);
        if (state == RESIDUE) begin
            a0 = a0_residue;
            omega_u = 2.0 * PI * fu_residue;
            omega_2 = 2.0 * PI * p2_residue;
        end else begin
            a0 = a0_hold;
            omega_u = 2.0 * PI * fu_hold;
            omega_2 = 2.0 * PI * p2_hold;
        end
        slew_input = slew / omega_u;
    endtask

    // Virtual ground from the charge on its node
    function automatic real virtual_ground(input real output_voltage);
        return (charge + c_out * output_voltage + c_plate * plate()) / c_node;
    endfunction

    // D = 0 (dac_z) takes both plates to vrefn, no differential step
    function automatic real plate();
        if (dac_p && !dac_n && !dac_z) return vref;
        if (dac_n && !dac_p && !dac_z) return -vref;
        return 0.0;
    endfunction

    // Opamp: slew-limited first stage into the dominant pole, then the second pole
    function automatic real dominant_rate(input real node, input real output_voltage);
        real drive;
        drive = -(virtual_ground(output_voltage) + v_noise);
        return omega_u * slew_input * $tanh(drive / slew_input) - omega_u / a0 * node;
    endfunction

    // Advance the loop to the present time, fourth-order Runge-Kutta
    task automatic advance();
        real now, dt, k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        now = $realtime;
        while (loop != OPEN && now - last_time > 1.0e-6) begin
            dt = (now - last_time > STEP_NS ? STEP_NS : now - last_time) * 1.0e-9;
            k1a = dominant_rate(v1, vout);
            k1b = omega_2 * (v1 - vout);
            k2a = dominant_rate(v1 + 0.5 * dt * k1a, vout + 0.5 * dt * k1b);
            k2b = omega_2 * (v1 + 0.5 * dt * k1a - vout - 0.5 * dt * k1b);
            k3a = dominant_rate(v1 + 0.5 * dt * k2a, vout + 0.5 * dt * k2b);
            k3b = omega_2 * (v1 + 0.5 * dt * k2a - vout - 0.5 * dt * k2b);
            k4a = dominant_rate(v1 + dt * k3a, vout + dt * k3b);
            k4b = omega_2 * (v1 + dt * k3a - vout - dt * k3b);
            v1 = v1 + dt / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
            vout = vout + dt / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
            last_time = last_time + dt * 1.0e9;
        end
        last_time = now;
        vg = virtual_ground(vout);
    endtask

    always begin
        #(STEP_NS);
        advance();
    end

    // Sampling instant, with kT/C noise on Cs
    always @(negedge psap) begin
        sampled = vin + $sqrt(2.0 * BOLTZMANN * kelvin / cs) * gaussian(SAMPLING);
    end

    // Reset: outputs shorted, vg on vcmi
    always @(posedge pd) begin
        advance();
        loop = OPEN;
        vout = 0.0;
        v1 = 0.0;
        vg = 0.0;
    end

    // End of reset: kT/C of the virtual-ground node, Cfs and Cff around the opamp
    always @(negedge pd) begin
        advance();
        c_node = cfs + cff + cp;
        charge = $sqrt(2.0 * BOLTZMANN * kelvin * c_node) * gaussian(RESET);
        c_out = cfs + cff;
        c_plate = 0.0;
        floating = 1'b0;
        select_opamp(HOLD);
        loop = HOLD;
        v_noise = noise_hold * c_out / (c_node + cs) * gaussian(HOLD_NOISE);
    end

    // Charge transfer: the input plates go to vcmi with the top plates on vg
    always @(posedge ph) begin
        advance();
        if (ph_s) begin
            charge = charge - cs * sampled;
            c_node = c_node + cs;
        end
    end

    // Top plates released, half a tick before the hold ends
    always @(negedge ph_s) begin
        advance();
        if (ph) begin
            charge = charge - cs * vg;
            c_node = c_node - cs;
        end
    end

    // Hold ends: Cfs floats with its charge, the loop is held
    always @(negedge fb) begin
        advance();
        if (loop == HOLD) begin
            flip_charge = cfs * (vg - vout);
            charge = charge - flip_charge;
            c_node = c_node - cfs;
            c_out = cff;
            floating = 1'b1;
        end
        loop = OPEN;
    end

    // Comparators
    always @(posedge strobe) begin
        advance();
        comp_p <= vout > threshold_p;
        comp_n <= vout < threshold_n;
    end

    // Residue: Cfs on the DAC plates, Cff around the opamp
    always @(posedge psa) begin
        advance();
        if (floating) begin
            charge = charge + flip_charge;
            c_node = c_node + cfs;
            c_plate = cfs;
            floating = 1'b0;
            select_opamp(RESIDUE);
            loop = RESIDUE;
            v_noise = noise_residue * cff / c_node * gaussian(RESIDUE_NOISE);
        end
    end

    // Residue taken by the next stage
    always @(negedge psa) begin
        advance();
        loop = OPEN;
    end

endmodule
