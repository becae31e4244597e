// Checks that no output of the trim search is unknown once RST_N has been asserted.
module trim_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD = 3906.25;
    localparam int LEVELS = 4;

    logic             CLK = 1'b0;
    logic             RST_N = 1'b1;
    logic [4:0]       TRIM = 5'b01101;
    logic [4:0]       CODE [LEVELS];
    logic             DONE [LEVELS];
    logic [4:0]       DAC [LEVELS];

    always #(PERIOD / 2) CLK = ~CLK;

    // One copy for each level of TEST and BIT, each starting from unknown registers
    for (genvar level = 0; level < LEVELS; level++) begin : copy
        kumsid_trim dut (
            .CLK(CLK), .RST_N(RST_N), .TEST(level[1]), .BIT(level[0]), .TRIM(TRIM),
            .CODE(CODE[level]), .DONE(DONE[level]), .DAC(DAC[level]));
    end

    int unknown = 0;
    int samples = 0;

    task automatic sample();
        for (int level = 0; level < LEVELS; level++) begin
            unknown += $isunknown(CODE[level]) + $isunknown(DONE[level]) + $isunknown(DAC[level]);
            samples++;
        end
    endtask

    initial begin
        // CLOCK RUNNING BEFORE RESET
        repeat (2) @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b0;

        // Checked before any edge, which only an asynchronous reset passes
        #1 sample();

        // EDGES IN RESET
        repeat (3) begin
            @(posedge CLK);
            #(PERIOD / 10) sample();
        end

        // EDGES AFTER RELEASE
        #(PERIOD / 4) RST_N = 1'b1;
        #1 sample();
        repeat (8) begin
            @(posedge CLK);
            #(PERIOD / 10) sample();
        end

        $display("trim_reset_tb: %0d samples of %0d copies", samples / LEVELS, LEVELS);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
