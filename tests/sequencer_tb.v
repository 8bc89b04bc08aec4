// Address sequencer testbench

`timescale 1us / 1ns

module sequencer_tb;

    localparam DWELL = 25;
    localparam ADDRESSES = 8;
    localparam HIGH_CLOCKS = DWELL - 1;
    localparam SCAN = DWELL * ADDRESSES;
    localparam TRACE_CLOCKS = 2 * SCAN + 30;
    localparam RESTART_CLOCKS = 60;
    localparam MID_SCAN = 3 * DWELL + 12;

    reg clk = 1'b0;
    reg rst = 1'b0;
    wire [ADDRESSES-1:0] sel;

    reg [ADDRESSES-1:0] trace [0:TRACE_CLOCKS-1];
    reg [ADDRESSES-1:0] first [0:RESTART_CLOCKS-1];
    string reset_fault;
    integer passed = 0;
    integer failed = 0;

    sequencer dut (.clk(clk), .rst(rst), .sel(sel));

    always #50 clk = ~clk;

    // Count and print a verdict
    task report(input string name, input string check, input string fault);
        if (fault == "") begin
            passed = passed + 1;
            $display("sequencer: %s: %s ... passed", name, check);
        end else begin
            failed = failed + 1;
            $display("sequencer: %s: %s ... FAILED, %s", name, check, fault);
        end
    endtask

    // Pulse reset for three clocks
    task hold_reset;
        reset_fault = "";
        #20 rst = 1'b1;
        #1 if (sel !== 0)
            reset_fault = $sformatf("sel %b just after reset rises", sel);
        repeat (3) begin
            @(posedge clk) #1;
            if (sel !== 0 && reset_fault == "")
                reset_fault = $sformatf("sel %b at a clock edge in reset", sel);
        end
        @(negedge clk) rst = 1'b0;
    endtask

    // Sample sel after each edge
    task record(input integer clocks);
        integer i;
        for (i = 0; i < clocks; i = i + 1)
            @(negedge clk) trace[i] = sel;
    endtask

    // Check both resets
    task check_reset;
        string fault;
        integer i;

        hold_reset;
        fault = reset_fault;
        record(MID_SCAN);
        for (i = 0; i < RESTART_CLOCKS; i = i + 1)
            first[i] = trace[i];
        if (sel == 0 && fault == "")
            fault = $sformatf("no select high at clock %0d, where the mid-scan reset rises", MID_SCAN);

        hold_reset;
        if (fault == "")
            fault = reset_fault;
        record(RESTART_CLOCKS);
        if (trace[0] !== 1 && fault == "")
            fault = $sformatf("sel %b at the first edge after a mid-scan reset", trace[0]);
        for (i = 0; i < RESTART_CLOCKS; i = i + 1)
            if (trace[i] !== first[i] && fault == "")
                fault = $sformatf("clock %0d after a mid-scan reset has sel %b, after power-on %b",
                                  i, trace[i], first[i]);

        report("reset", "every select low in reset, and a mid-scan reset restarts at address 0", fault);
    endtask

    // Check the first edge
    task check_start;
        string fault;

        fault = "";
        hold_reset;
        #1 if (sel !== 0)
            fault = $sformatf("sel %b after release, before the first edge", sel);
        @(posedge clk) #1;
        if (sel !== 1 && fault == "")
            fault = $sformatf("sel %b after the first edge, not 00000001", sel);

        report("start", "sel[0] rises on the first clock edge after reset release", fault);
    endtask

    task check_one_hot;
        string fault;
        integer i;

        fault = "";
        for (i = 0; i < TRACE_CLOCKS; i = i + 1)
            if (($isunknown(trace[i]) || $countones(trace[i]) > 1) && fault == "")
                fault = $sformatf("clock %0d has sel %b", i, trace[i]);

        report("one-hot", "at most one select high at every clock over two scans", fault);
    endtask

    task check_gap;
        string fault;
        integer i;
        integer low;
        integer gaps;
        reg [ADDRESSES-1:0] previous;
        reg [ADDRESSES-1:0] current;

        fault = "";
        low = 0;
        gaps = 0;
        for (i = 1; i < TRACE_CLOCKS; i = i + 1) begin
            previous = trace[i-1];
            current = trace[i];

            // Check the edge into clock i
            if ((previous & ~current) != 0 && (current & ~previous) != 0 && fault == "")
                fault = $sformatf("clock %0d: sel %b then %b, one select falls as another rises",
                                  i, previous, current);

            // Measure each all-low gap
            if (current == 0) begin
                low = low + 1;
            end else begin
                if (low == 1)
                    gaps = gaps + 1;
                else if (low > 1 && fault == "")
                    fault = $sformatf("clock %0d: all low for %0d clocks", i, low);
                else if (low == 0 && current != previous && fault == "")
                    fault = $sformatf("clock %0d: sel %b then %b with no all-low clock",
                                      i, previous, current);
                low = 0;
            end
        end
        if (gaps < 2 * ADDRESSES && fault == "")
            fault = $sformatf("only %0d all-low clocks between addresses", gaps);

        report("gap", "exactly one all-low clock between addresses, never a fall and a rise on one edge", fault);
    endtask

    task check_dwell;
        string fault;
        integer i;
        integer run;
        integer rise;
        integer dwells;

        fault = "";
        run = 1;
        rise = 0;
        dwells = 0;
        for (i = 1; i < TRACE_CLOCKS; i = i + 1) begin

            // Close each high run
            if (trace[i] == trace[i-1]) begin
                run = run + 1;
            end else begin
                if (trace[i-1] != 0) begin
                    dwells = dwells + 1;
                    if (run != HIGH_CLOCKS && fault == "")
                        fault = $sformatf("sel %b high for %0d clocks ending at clock %0d",
                                          trace[i-1], run, i - 1);
                end
                run = 1;
            end

            // Time rise to rise
            if (trace[i] != 0 && trace[i] != trace[i-1]) begin
                if (i - rise != DWELL && fault == "")
                    fault = $sformatf("sel %b rises %0d clocks after sel %b",
                                      trace[i], i - rise, trace[rise]);
                rise = i;
            end
        end
        if (trace[0] == 0 && fault == "")
            fault = "no select high at the first clock";
        if (dwells < 2 * ADDRESSES && fault == "")
            fault = $sformatf("only %0d whole dwells", dwells);

        report("dwell", "each select high 24 clocks, 25 clocks from rise to rise", fault);
    endtask

    task check_order;
        string fault;
        integer i;
        integer rises;
        reg [ADDRESSES-1:0] expected;

        fault = "";
        rises = 0;
        expected = 1;
        for (i = 0; i < TRACE_CLOCKS; i = i + 1)
            if (trace[i] != 0 && (i == 0 || trace[i] != trace[i-1])) begin
                if (trace[i] !== expected && fault == "")
                    fault = $sformatf("clock %0d: sel %b rises where %b is next", i, trace[i], expected);
                rises = rises + 1;
                expected = {expected[ADDRESSES-2:0], expected[ADDRESSES-1]};
            end
        if (rises <= 2 * ADDRESSES && fault == "")
            fault = $sformatf("only %0d addresses in %0d clocks", rises, TRACE_CLOCKS);

        report("order", "addresses run 0 to 7 and wrap to 0, over two scans and more", fault);
    endtask

    initial begin
        $display("sequencer: %0d addresses of %0d clocks at a 100 us clock", ADDRESSES, DWELL);

        check_reset;
        check_start;

        // Trace two scans
        hold_reset;
        record(TRACE_CLOCKS);
        check_one_hot;
        check_gap;
        check_dwell;
        check_order;

        // Exit through $finish_and_return, an Icarus task, so that vvp returns
        // non-zero and the count stays the last line ($fatal would print after it).
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
