// HOSIC model latch pair after reset
`timescale 1ns/1ps

module model_reset_pair;

    real vinp = 1.3, vinn = 0.5, vrefp = 1.3, vrefn = 0.5, vcm = 0.9;
    logic phir = 1'b1, phire = 1'b1, phi1 = 1'b0, phi1e = 1'b0, phi2 = 1'b0, phi2e = 1'b0, phic = 1'b0, mode = 1'b1;
    logic cmphi, cmplo;

    hosic_adc_model converter (.*);

    // Run one cycle of sampling, transfer and strobe
    task automatic cycle();
        phi1 = 1'b1;
        phi1e = 1'b1;
        #150 phi1e = 1'b0;
        #25 phi1 = 1'b0;
        #25 phi2 = 1'b1;
        phi2e = 1'b1;
        #150 phi2e = 1'b0;
        #25 phi2 = 1'b0;
        phic = 1'b1;
        #25 phic = 1'b0;
    endtask

    initial begin
        #10 $display("pair at start: %b %b", cmphi, cmplo);

        // Drive the pair to digit +1 with a full-scale input, then reset
        #10 phire = 1'b0;
        #25 phir = 1'b0;
        repeat (3) cycle();
        $display("pair before reset: %b %b", cmphi, cmplo);
        phir = 1'b1;
        phire = 1'b1;
        #10 $display("pair after reset: %b %b", cmphi, cmplo);
        $finish;
    end

endmodule
