// HOSIC real-number model
`timescale 1ns/1ps

module hosic_adc_model (
    input  real  vinp,
    input  real  vinn,
    input  real  vrefp,
    input  real  vrefn,
    input  real  vcm,
    input  logic phir,
    input  logic phire,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic phi2e,
    input  logic phic,
    input  logic mode,
    output logic cmphi,
    output logic cmplo
);

    // Capacitors of each half (F), from the simulated netlist, for the finite-gain terms alone
    real c1_p = 300e-15, c2_p = 300e-15, c3_p = 300e-15, cm_p = 50e-15, csum_p = 0.0;
    real c1_n = 300e-15, c2_n = 300e-15, c3_n = 300e-15, cm_n = 50e-15, csum_n = 0.0;

    // Measured gains of a transfer near VCM, incremental (C1 over C2 and C3) and cyclic (1 plus C1 over C2)
    real lambda = 0.5, cyclic_gain = 2.0;

    // Amplifier DC gain at output levels 0.5 V to 1.3 V in 0.1 V steps
    real gain [0:8];

    // Output levels where the gain has fallen 20 dB (V)
    real out_min = 0.0, out_max = 1.8;

    // Differential DAC levels of digits +1 and -1, as fractions of Vref
    real dac_pos = 1.0, dac_neg = -1.0;

    // Input-referred offset of every transfer, charge injection included (V)
    real offset = 0.0;

    // Comparator trip points on the differential output, and offsets added to them (V)
    real threshold_hi = 0.2, threshold_lo = -0.2;
    real comparator_offset_hi = 0.0, comparator_offset_lo = 0.0;

    // Input-referred noise (V rms): frozen on C_H in reset, and drawn afresh every cycle
    real noise_reset = 0.0, noise_cycle = 0.0;

    // Half outputs about VCM, held input samples, frozen reset noise
    real out_p, out_n, sample_p, sample_n, frozen;
    integer seed = 1;

    // Load parameters from +hosic_params=FILE, and the noise seed from +hosic_seed=N
    initial begin : load
        reg [8*512-1:0] path;
        reg [8*32-1:0] name;
        real value;
        integer file, count, index;

        for (index = 0; index <= 8; index = index + 1)
            gain[index] = 1e9;
        if ($value$plusargs("hosic_seed=%d", seed))
            $display("model: noise seed %0d", seed);
        if ($value$plusargs("hosic_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("model: error: can't read parameters from %0s", path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) begin
                    $display("model: error: garbled parameter line in %0s", path);
                    $fatal(1);
                end
                set_parameter(name, value);
            end
            $fclose(file);
            $display("model: parameters from %0s", path);
        end
        out_p = 0.0;
        out_n = 0.0;
        sample_p = 0.0;
        sample_n = 0.0;
        frozen = 0.0;
        cmphi = 1'b0;
        cmplo = 1'b1;
    end

    task automatic set_parameter(input reg [8*32-1:0] name, input real value);
        case (name)
            "c1_p": c1_p = value;
            "c2_p": c2_p = value;
            "c3_p": c3_p = value;
            "cm_p": cm_p = value;
            "csum_p": csum_p = value;
            "c1_n": c1_n = value;
            "c2_n": c2_n = value;
            "c3_n": c3_n = value;
            "cm_n": cm_n = value;
            "csum_n": csum_n = value;
            "lambda": lambda = value;
            "cyclic_gain": cyclic_gain = value;
            "gain_0": gain[0] = value;
            "gain_1": gain[1] = value;
            "gain_2": gain[2] = value;
            "gain_3": gain[3] = value;
            "gain_4": gain[4] = value;
            "gain_5": gain[5] = value;
            "gain_6": gain[6] = value;
            "gain_7": gain[7] = value;
            "gain_8": gain[8] = value;
            "out_min": out_min = value;
            "out_max": out_max = value;
            "dac_pos": dac_pos = value;
            "dac_neg": dac_neg = value;
            "offset": offset = value;
            "threshold_hi": threshold_hi = value;
            "threshold_lo": threshold_lo = value;
            "comparator_offset_hi": comparator_offset_hi = value;
            "comparator_offset_lo": comparator_offset_lo = value;
            "noise_reset": noise_reset = value;
            "noise_cycle": noise_cycle = value;
            default: begin
                $display("model: error: unknown parameter %0s", name);
                $fatal(1);
            end
        endcase
    endtask

    // Draw a standard normal number by Box-Muller
    function automatic real normal();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Interpolate the gain at an output level
    function automatic real gain_at(input real level);
        real position;
        integer index;
        position = (level - 0.5) / 0.1;
        if (position <= 0.0)
            return gain[0];
        if (position >= 8.0)
            return gain[8];
        index = $rtoi(position);
        return gain[index] + (position - index) * (gain[index + 1] - gain[index]);
    endfunction

    // Move one half's charge in phase 2
    // Finite gain A leaves the summing node at -Vout/A, so the output keeps (1 + 1/(A*beta0)) of its
    // old level and gets 1/(1 + 1/(A*beta)) of the new charge. C_M is reset in every phase 1, so it
    // loads the summing node in phase 2 alone and carries no charge from one cycle to the next.
    // The measured gains hold the finite-gain loss at VCM, which is taken out before the model applies
    // it again, and the settling error of phase 2 at the converter's own timing, which stays in.
    function automatic real transfer(input real level, input real moved, input real c1, input real c2,
                                     input real c3, input real cm, input real csum, input logic incremental);
        real feedback, beta, beta0, a, loss, loss0, applied, next;
        feedback = incremental ? c2 + c3 : c2;
        beta = feedback / (feedback + c1 + cm + csum);
        beta0 = feedback / (feedback + csum);
        a = gain_at(vcm);
        loss = 1.0 + 1.0 / (a * beta);
        loss0 = 1.0 + 1.0 / (a * beta0);
        applied = incremental ? lambda * loss : cyclic_gain * loss - loss0;
        a = gain_at(vcm + level);
        next = (level * (1.0 + 1.0 / (a * beta0)) + applied * moved) / (1.0 + 1.0 / (a * beta));
        if (vcm + next > out_max)
            next = out_max - vcm;
        if (vcm + next < out_min)
            next = out_min - vcm;
        return next;
    endfunction

    // Clear the state and the latches in reset
    always @(posedge phir) begin
        out_p = 0.0;
        out_n = 0.0;
        cmphi = 1'b0;
        cmplo = 1'b1;
    end

    // Freeze the reset noise when the gate short opens
    always @(negedge phire)
        frozen = noise_reset * normal();

    // Sample the input, or the residue in cyclic mode, with this cycle's noise
    always @(negedge phi1) begin : sampling
        real noise, held;
        noise = noise_cycle * normal();
        held = mode ? vinp - vinn : out_p - out_n;
        sample_p = 0.5 * (held + noise);
        sample_n = -0.5 * (held + noise);
    end

    // Apply the latched digit and move the charge when the summing node is released
    always @(negedge phi2e) begin : charge
        real vref, dac, error;
        vref = vrefp - vrefn;
        dac = (cmphi && cmplo) ? dac_pos * vref : (!cmphi && !cmplo) ? dac_neg * vref : 0.0;
        error = offset + frozen;
        if (!phir) begin
            out_p = transfer(out_p, sample_p - 0.5 * dac + 0.5 * error, c1_p, c2_p, c3_p, cm_p, csum_p, mode);
            out_n = transfer(out_n, sample_n + 0.5 * dac - 0.5 * error, c1_n, c2_n, c3_n, cm_n, csum_n, mode);
        end
    end

    // Decide on the strobe, 2 ns after its rising edge
    always @(posedge phic) begin : decide
        real difference;
        #1;
        difference = out_p - out_n;
        #1;
        if (!phir) begin
            cmphi = difference > threshold_hi + comparator_offset_hi;
            cmplo = difference > threshold_lo + comparator_offset_lo;
        end
    end

endmodule
