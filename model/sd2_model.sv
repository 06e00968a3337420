// ============================================================================
// sd2_model.sv -- real-number model of the sd2 modulator
// ============================================================================
// y1 moves at both clock edges (B's packet at the rising edge, A's at the
// falling edge), y2 and the bit once a period. vin is the input less vcm.
module sd2_model #(
    parameter PARAMETERS = "",
    parameter int    SEED       = 1
) (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output logic bit_out
);

    localparam int LEVELS = 17;

    // ------------------------------------------------------------ parameters
    // Ideal values; a parameter file must set every one of them.
    real vref = 0.4;

    // step of y1 per transfer, c0 + c1 x + c2 x^2 + c3 x^3, by half (A 0,
    // B 1) and by the bit that sets its reference
    localparam int HALF_A = 0, HALF_B = 1;
    real step_terms[0:1][0:1][0:3];

    real pole_error       = 0.0;     // loss of y1 per period
    real resonator_g      = 0.0;     // y1 falls by g y2 with each phase-1 transfer
    real settle_linear    = 0.0;     // y1 error at a transfer's end per V of jump
    real settle_cubic     = 0.0;     // its growth with the jump, 1/V^3
    real packet_noise_uv  = 0.0;     // input-referred, rms per packet

    real c_coeff          = 0.5;
    real d_coeff          = 2.0 / 7.0;
    real comparator_offset_mv = 0.0;

    real ota1_load_ratio  = 2.4 / 14.0;   // (Cs + Cvg) / Ci1
    real ota2_load_ratio  = 1.2 / 1.4;    // (Cin2 + Cd + Cvg2) / Ci2
    real ota1_gain_db[LEVELS];
    real ota2_gain_db[LEVELS];
    real ota1_out_high    =  0.6;
    real ota1_out_low     = -0.6;
    real ota2_out_high    =  0.6;
    real ota2_out_low     = -0.6;

    // ------------------------------------------------------------ state
    real  y1, y2, y1_sampled, y1_before;
    real  xa, xb;
    logic bit_previous;
    int   seed_state;

    real  y1_peak_high, y1_peak_low, y2_peak_high, y2_peak_low;

    // ------------------------------------------------------------ parameter file
    task automatic set_parameter(input string name, input real value, output bit known);
        known = 1;
        if (name == "vref") vref = value;
        else if (name == "pole_error") pole_error = value;
        else if (name == "resonator_g") resonator_g = value;
        else if (name == "settle_linear") settle_linear = value;
        else if (name == "settle_cubic") settle_cubic = value;
        else if (name == "packet_noise_uv") packet_noise_uv = value;
        else if (name == "c_coeff") c_coeff = value;
        else if (name == "d_coeff") d_coeff = value;
        else if (name == "comparator_offset_mv") comparator_offset_mv = value;
        else if (name == "ota1_load_ratio") ota1_load_ratio = value;
        else if (name == "ota2_load_ratio") ota2_load_ratio = value;
        else if (name == "ota1_out_high") ota1_out_high = value;
        else if (name == "ota1_out_low") ota1_out_low = value;
        else if (name == "ota2_out_high") ota2_out_high = value;
        else if (name == "ota2_out_low") ota2_out_low = value;
        else begin
            known = 0;
            for (int half = 0; half < 2; half++)
                for (int b = 0; b < 2; b++)
                    for (int i = 0; i < 4; i++)
                        if (name == $sformatf("step_%s%0d_c%0d", half == HALF_A ? "a" : "b", b, i)) begin
                            step_terms[half][b][i] = value;
                            known = 1;
                        end
            for (int i = 0; i < LEVELS; i++) begin
                if (name == $sformatf("ota1_gain_db_%02d", i)) begin ota1_gain_db[i] = value; known = 1; end
                if (name == $sformatf("ota2_gain_db_%02d", i)) begin ota2_gain_db[i] = value; known = 1; end
            end
        end
    endtask

    // Every name that the file must hold: 15 scalars, 16 step terms, 34 gains.
    localparam int PARAMETER_COUNT = 15 + 16 + 2 * LEVELS;

    initial begin
        int    fd, count, status;
        string name;
        real   value;
        bit    known;

        for (int i = 0; i < LEVELS; i++) begin
            ota1_gain_db[i] = 200.0;
            ota2_gain_db[i] = 200.0;
        end
        for (int half = 0; half < 2; half++)
            for (int b = 0; b < 2; b++) begin
                step_terms[half][b][0] = (b ? -0.4 : 0.4) / 7.0;
                step_terms[half][b][1] = 1.0 / 7.0;
                step_terms[half][b][2] = 0.0;
                step_terms[half][b][3] = 0.0;
            end
        seed_state = SEED;

        if (PARAMETERS != "") begin
            fd = $fopen(PARAMETERS, "r");
            if (fd == 0) $fatal(1, "sd2_model: cannot open %s", PARAMETERS);
            count = 0;
            while (!$feof(fd)) begin
                status = $fscanf(fd, "%s %f\n", name, value);
                if (status == 2) begin
                    set_parameter(name, value, known);
                    if (!known) $fatal(1, "sd2_model: unknown parameter %s in %s", name, PARAMETERS);
                    count++;
                end else if (status != -1) begin
                    $fatal(1, "sd2_model: unreadable line in %s", PARAMETERS);
                end
            end
            $fclose(fd);
            if (count != PARAMETER_COUNT)
                $fatal(1, "sd2_model: %0d parameters in %s, %0d expected", count, PARAMETERS, PARAMETER_COUNT);
        end
    end

    // ------------------------------------------------------------ helpers
    function automatic real step(input int half, input logic b, input real x);
        return step_terms[half][b][0] + x * (step_terms[half][b][1]
               + x * (step_terms[half][b][2] + x * step_terms[half][b][3]));
    endfunction

    function automatic real table_db(input int ota, input int index);
        return ota == 1 ? ota1_gain_db[index] : ota2_gain_db[index];
    endfunction

    // gain table over out - vcm = -0.40 .. 0.40 in 50 mV steps, held at its ends
    function automatic real inverse_gain(input int ota, input real level);
        real position, fraction, gain_db;
        int  index;
        position = (level + 0.40) / 0.05;
        if (position <= 0.0) gain_db = table_db(ota, 0);
        else if (position >= LEVELS - 1) gain_db = table_db(ota, LEVELS - 1);
        else begin
            index    = $rtoi(position);
            fraction = position - index;
            gain_db  = table_db(ota, index) + fraction * (table_db(ota, index + 1) - table_db(ota, index));
        end
        return 10.0 ** (-gain_db / 20.0);
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real residue(input real jump);
        return jump * (settle_linear + settle_cubic * jump * jump);
    endfunction

    // Box-Muller on the model's own seeded stream
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // One transfer into Ci1; out1 - vcm is orientation * y1 after it.
    function automatic real transfer(input real y, input real step, input real gain, input real orientation);
        real y_next, level;
        y_next = y + step + gain * packet_noise_uv * 1e-6 * gaussian();
        level  = orientation * y_next;
        y_next = y_next - ota1_load_ratio * y_next
                 * (inverse_gain(1, level) - inverse_gain(1, 0.0));
        level  = clamp(orientation * y_next, ota1_out_low, ota1_out_high);
        return orientation * level;
    endfunction

    // ------------------------------------------------------------ loop
    // Phase 1: B's packet with the previous bit and the resonator's charge
    // from y2 as it was held through phase 2, then the second integrator takes
    // y1 after A's packet and the previous bit, A samples vin.
    always @(posedge clk or posedge rst) begin
        real level;
        if (rst) begin
            y1 = 0.0; y2 = 0.0; y1_sampled = 0.0;
            xa = 0.0; xb = 0.0;
            bit_previous = 1'b0;
            bit_out <= 1'b0;
            y1_peak_high = 0.0; y1_peak_low = 0.0;
            y2_peak_high = 0.0; y2_peak_low = 0.0;
        end else begin
            xb = vin;
            y1 = y1 * (1.0 - pole_error);
            y1 = transfer(y1, step(HALF_B, bit_previous, xb) - resonator_g * y2,
                          step_terms[HALF_B][1][1], -1.0);

            y2 = y2 + c_coeff * y1_sampled
                 - d_coeff * vref * (bit_previous ? 1.0 : -1.0);
            y2 = y2 - ota2_load_ratio * y2 * inverse_gain(2, y2);
            y2 = clamp(y2, ota2_out_low, ota2_out_high);
            if (y1 > y1_peak_high) y1_peak_high = y1;
            if (y1 < y1_peak_low) y1_peak_low = y1;
            if (y2 > y2_peak_high) y2_peak_high = y2;
            if (y2 < y2_peak_low) y2_peak_low = y2;
        end
    end

    // Phase 2: the decision at p1's fall, then A's packet with the new bit.
    always @(negedge clk) begin
        logic decision;
        if (!rst) begin
            xa = vin;
            decision = (y2 - comparator_offset_mv * 1e-3) > 0.0;
            bit_out <= decision;
            bit_previous = decision;
            // The reversal makes out1 jump by the old and the new y1 together.
            // The settling residue does not build up in Ci1's charge, so only
            // the second integrator, which samples out1 now, sees it.
            y1_before = y1;
            y1 = transfer(y1, step(HALF_A, decision, xa), step_terms[HALF_A][1][1], 1.0);
            y1_sampled = y1 + residue(y1 + y1_before);
            if (y1 > y1_peak_high) y1_peak_high = y1;
            if (y1 < y1_peak_low) y1_peak_low = y1;
        end
    end

endmodule
