// Replays model bitstreams into the trim search and compares it with the Python search every cycle.
module trim_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD = 3906.25;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST = 1'b1;
    logic       BIT = 1'b0;
    logic [4:0] TRIM = 5'd0;
    logic [4:0] CODE;
    logic       DONE;
    logic [4:0] DAC;

    kumsid_trim dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // CASE REPLAY
    // Each line of a case holds one cycle: reset pulse, TEST, BIT, and the CODE and DONE of the Python
    // search in that cycle. Inputs change a tenth of a period after the rising edge, a reset pulse
    // sits in the middle of its cycle, and outputs are compared just before the next rising edge.
    task automatic replay(input string path, output bit complete, output bit differs);
        int file, cycles, scanned;
        int reset, test, bit_in, code, done;
        int first = -1;
        int last_done = 0;
        int cycle;

        complete = 1'b0;
        differs = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("trim_tb: cannot open case %s", path);
            return;
        end
        if ($fscanf(file, "%d", cycles) != 1 || cycles < 1) begin
            $display("trim_tb: case %s has no cycle count", path);
            $fclose(file);
            return;
        end

        // RESET BEFORE THE CASE
        // RST_N rises in the middle of a cycle with TEST high, so the next rising edge starts the search.
        RST_N = 1'b0;
        TEST = 1'b1;
        BIT = 1'b0;
        repeat (3) @(posedge CLK);
        #(PERIOD / 2) RST_N = 1'b1;
        @(posedge CLK);

        for (cycle = 0; cycle < cycles; cycle++) begin
            #(PERIOD / 10);
            scanned = $fscanf(file, "%d %d %d %d %d", reset, test, bit_in, code, done);
            if (scanned != 5) begin
                $display("trim_tb: case %s breaks off at cycle %0d of %0d", path, cycle, cycles);
                $fclose(file);
                return;
            end
            BIT = bit_in[0];
            TEST = test[0];
            TRIM = ~code[4:0];

            if (reset != 0) begin
                #(PERIOD / 5) RST_N = 1'b0;
                #(PERIOD * 3 / 10) RST_N = 1'b1;
                #(PERIOD * 3 / 10);
            end else begin
                #(PERIOD * 4 / 5);
            end

            if (CODE !== code[4:0] || DONE !== done[0] || DAC !== (test[0] ? code[4:0] : ~code[4:0])) begin
                if (first < 0) begin
                    first = cycle;
                    $display("trim_tb: case %s differs first at cycle %0d: CODE %b DONE %b DAC %b, expected %b %0d",
                             path, cycle, CODE, DONE, DAC, code[4:0], done);
                end
                differs = 1'b1;
            end
            last_done = done;
            @(posedge CLK);
        end
        $fclose(file);

        if (last_done != 1) begin
            $display("trim_tb: case %s ends before DONE", path);
            return;
        end
        complete = 1'b1;
    endtask

    // CASE LIST
    initial begin
        string list, path;
        int file, declared, read, complete_cases, failures;
        bit complete, differs;

        if (!$value$plusargs("cases=%s", list))
            $fatal(1, "trim_tb: no +cases=FILE given");
        file = $fopen(list, "r");
        if (file == 0)
            $fatal(1, "trim_tb: cannot open case list %s", list);
        if ($fscanf(file, "%d", declared) != 1 || declared < 1)
            $fatal(1, "trim_tb: case list %s has no case count", list);

        read = 0;
        complete_cases = 0;
        failures = 0;
        while (read < declared && $fscanf(file, "%s", path) == 1) begin
            read++;
            replay(path, complete, differs);
            if (complete)
                complete_cases++;
            if (differs || !complete)
                failures++;
        end
        $fclose(file);

        // Cases that the list declares but does not name count as failures.
        failures += declared - read;
        $display("cases = %0d", complete_cases);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
