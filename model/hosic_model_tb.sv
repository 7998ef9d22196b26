// HOSIC model conversions
`timescale 1ns/1ps

module hosic_model_tb;

    real vinp, vinn;
    real vrefp = 1.3, vrefn = 0.5, vcm = 0.9;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic phir, phire, phi1, phi1e, phi2, phi2e, phic, mode, cmphi, cmplo, done;
    logic [10:0] code;

    hosic_seq sequencer (.*);
    hosic_adc_model converter (.*);

    // Run the 40 MHz master clock
    always #12.5 clk = !clk;

    // Convert one differential input, held through the conversion
    task automatic convert(input real vin, output integer result);
        vinp = vcm + 0.5 * vin;
        vinn = vcm - 0.5 * vin;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        @(negedge clk) result = code;
    endtask

    // Pick the input of conversion INDEX for the chosen signal
    // sine: a near full-scale sine over COUNT conversions with CYCLES periods, sampled coherently
    // centres: the centre of every code, from code 0 up
    // ramp: a ramp from -Vref to +Vref with STEPS conversions in each code
    // list: the inputs listed in the file INPUTS, one voltage a line
    reg [8*16-1:0] signal;
    reg [8*512-1:0] out_path, inputs_path;
    integer count = 0, cycles = 1, steps = 4, out_file, inputs_file, index, result, scanned;
    real amplitude = 0.0, vin, lsb, vref;
    real listed [$];

    initial begin
        if (!$value$plusargs("signal=%s", signal) || !$value$plusargs("out=%s", out_path)) begin
            $display("model: error: +signal and +out must be given");
            $fatal(1);
        end
        vref = vrefp - vrefn;
        lsb = 2.0 * vref / 2048.0;
        case (signal)
            "sine": begin
                if (!$value$plusargs("count=%d", count) || !$value$plusargs("cycles=%d", cycles)
                        || !$value$plusargs("amplitude=%f", amplitude)) begin
                    $display("model: error: a sine needs +count, +cycles and +amplitude");
                    $fatal(1);
                end
            end
            "centres":
                count = 2048;
            "ramp": begin
                void'($value$plusargs("steps=%d", steps));
                count = 2048 * steps;
            end
            "list": begin
                if (!$value$plusargs("inputs=%s", inputs_path)) begin
                    $display("model: error: a list needs +inputs");
                    $fatal(1);
                end
                inputs_file = $fopen(inputs_path, "r");
                if (inputs_file == 0) begin
                    $display("model: error: can't read %0s", inputs_path);
                    $fatal(1);
                end
                while (!$feof(inputs_file)) begin
                    scanned = $fscanf(inputs_file, "%f\n", vin);
                    if (scanned != 1) begin
                        $display("model: error: garbled input in %0s", inputs_path);
                        $fatal(1);
                    end
                    listed.push_back(vin);
                end
                $fclose(inputs_file);
                count = listed.size();
            end
            default: begin
                $display("model: error: unknown signal %0s", signal);
                $fatal(1);
            end
        endcase

        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("model: error: can't write %0s", out_path);
            $fatal(1);
        end
        $fdisplay(out_file, "# model codes, signal %0s", signal);

        // Release reset, then convert back to back
        vinp = vcm;
        vinn = vcm;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        $display("model: %0d conversions of a %0s", count, signal);
        for (index = 0; index < count; index = index + 1) begin
            case (signal)
                "sine": vin = amplitude * $sin(6.283185307179586 * cycles * index / count);
                "centres": vin = (index + 0.5) * lsb - vref;
                "ramp": vin = -vref + (index + 0.5) * lsb / steps;
                default: vin = listed[index];
            endcase
            convert(vin, result);
            $fdisplay(out_file, "code %0d %0d", index, result);
            if (index % 1024 == 1023)
                $display("model: %0d conversions done", index + 1);
        end
        $fclose(out_file);
        $display("model: codes written to %0s", out_path);
        $finish;
    end

endmodule
