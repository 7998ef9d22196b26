// HOSIC sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

    logic        clk = 1'b0, rst_n, start = 1'b0, cmphi = 1'b0, cmplo = 1'b1;
    logic        phir, phire, phi1, phi1e, phi2, phi2e, phic, mode;
    logic [10:0] code;
    logic        done;

    hosic_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .cmphi(cmphi), .cmplo(cmplo),
        .phir(phir), .phire(phire), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .phic(phic), .mode(mode),
        .code(code), .done(done)
    );

    always #12.5 clk = !clk;

    // Mark every output bit that is x or z now
    logic [19:0] unknown = '0;

    task automatic look(input string when);
        logic [19:0] outputs;
        int count;
        outputs = {phir, phire, phi1, phi1e, phi2, phi2e, phic, mode, code, done};
        count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) begin
                unknown[index] = 1'b1;
                count++;
            end
        $display("reset test: %0d unknown output bits %s: PHIR PHIRE PHI1 PHI1E PHI2 PHI2E PHIC MODE %b, code %b, done %b",
                 count, when, outputs[19:12], code, done);
    endtask

    initial begin
        // Assert the reset 1 ns in
        // A low level from time 0 gives no falling edge, and the registers would wait for the clock.
        #1 rst_n = 1'b0;

        // Look before the first clock edge, then after a few with start held high
        #4 look("before the first clock edge");
        start = 1'b1;
        cmphi = 1'b1;
        repeat (4) @(negedge clk);
        look("after four clock edges");
        start = 1'b0;
        cmphi = 1'b0;
        repeat (2) @(negedge clk);
        look("after six clock edges");
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
