`timescale 1ns / 1fs

module cp_ctrl_reset_tb;

    localparam int MESSAGES = 40;
    localparam int STOPPED_WAIT = 1000;
    localparam real SETTLE = 0.0005;

    logic        bus_clk = 1'b0;
    logic        ref_clk = 1'b1;
    logic        rst_n;
    logic        bus_write = 1'b0;
    logic [1:0]  bus_addr = 2'd0;
    logic [15:0] bus_wdata = 16'h0000;
    logic [15:0] bus_rdata;
    logic        bus_ready;
    logic [3:0]  fuse_trim = 4'd9;
    logic [2:0]  pin_range;
    logic [3:0]  pin_trim;
    logic        pin_tm_up;
    logic        pin_tm_dn;

    cp_ctrl dut (.*);

    // bus edges on even and REF edges on odd picoseconds
    bit ref_run = 1'b1;
    bit bus_run = 1'b0;

    always #5.0 if (bus_run) bus_clk = ~bus_clk;

    initial begin
        #0.003;
        forever begin
            #30.548;
            if (ref_run) ref_clk = ~ref_clk;
        end
    end

    int unknowns = 0;
    int checks = 0;

    task automatic expect_known(input logic [15:0] value, input string what, input string when);
        checks++;
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= MESSAGES) $display("UNKNOWN %.3f ns, %s: %s is %b", $realtime, when, what, value);
        end
    endtask

    task automatic outputs(input string when);
        logic [1:0] kept;
        kept = bus_addr;
        for (int address = 0; address < 4; address++) begin
            bus_addr = address;
            #(SETTLE);
            expect_known(bus_rdata, $sformatf("bus_rdata at address %0d", address), when);
        end
        bus_addr = kept;
        #(SETTLE);
        expect_known(bus_ready, "bus_ready", when);
        expect_known(pin_range, "pin_range", when);
        expect_known(pin_trim, "pin_trim", when);
        expect_known(pin_tm_up, "pin_tm_up", when);
        expect_known(pin_tm_dn, "pin_tm_dn", when);
    endtask

    // release on a bus falling edge, then look just after it, after each synchroniser and later
    task automatic leave_reset(input string what);
        repeat (6) @(negedge bus_clk);
        outputs({what, ", reset held"});
        rst_n = 1'b1;
        #(SETTLE);
        outputs({what, ", just after release"});
        repeat (2) @(posedge bus_clk);
        #(SETTLE);
        outputs({what, ", after the bus synchroniser"});
        repeat (2) @(negedge ref_clk);
        #(SETTLE);
        outputs({what, ", after the REF synchroniser"});
        repeat (20) @(negedge bus_clk);
        outputs({what, ", 20 bus cycles on"});
    endtask

    task automatic write(input logic [15:0] word);
        @(negedge bus_clk);
        bus_wdata = word;
        bus_write = 1'b1;
        @(negedge bus_clk);
        bus_write = 1'b0;
    endtask

    initial begin
        // reset held with REF running and the bus clock not yet started
        rst_n = 1'b0;
        #(SETTLE);
        outputs("reset held, no clock edge yet");
        repeat (4) @(negedge ref_clk);
        #(SETTLE);
        outputs("reset held, REF running, no bus clock edge yet");
        bus_run = 1'b1;
        @(posedge bus_clk);
        #(SETTLE);
        outputs("reset held, after the first bus clock edge");
        @(posedge bus_clk);
        #(SETTLE);
        outputs("reset held, after the second bus clock edge");

        // power-up reset with REF held high throughout
        ref_run = 1'b0;
        repeat (6) @(negedge bus_clk);
        rst_n = 1'b1;
        #(SETTLE);
        outputs("power-up, REF stopped, just after release");
        repeat (STOPPED_WAIT) @(negedge bus_clk);
        outputs("power-up, REF stopped, long after release");
        ref_run = 1'b1;
        repeat (4) @(negedge ref_clk);
        #(SETTLE);
        outputs("power-up, REF started late");

        // clocks running, a write held on the bus through the reset
        @(negedge bus_clk);
        rst_n = 1'b0;
        fuse_trim = 4'd3;
        bus_wdata = 16'h0275;
        bus_write = 1'b1;
        leave_reset("clocks running, write held");
        bus_write = 1'b0;

        // clocks running, reset while a word is on its way
        write(16'h01a6);
        rst_n = 1'b0;
        leave_reset("clocks running, word on its way");

        // REF stopped low, then high, during and after reset
        for (int level = 0; level < 2; level++) begin
            if (level == 0) @(negedge ref_clk);
            else @(posedge ref_clk);
            ref_run = 1'b0;
            write(16'h0117);
            @(negedge bus_clk);
            rst_n = 1'b0;
            repeat (6) @(negedge bus_clk);
            rst_n = 1'b1;
            #(SETTLE);
            outputs($sformatf("REF stopped %s, just after release", level ? "high" : "low"));
            repeat (2) @(posedge bus_clk);
            #(SETTLE);
            outputs($sformatf("REF stopped %s, after the bus synchroniser", level ? "high" : "low"));
            write(16'h0352);
            repeat (STOPPED_WAIT) @(negedge bus_clk);
            outputs($sformatf("REF stopped %s, word waiting", level ? "high" : "low"));
            ref_run = 1'b1;
            repeat (2) @(negedge ref_clk);
            #(SETTLE);
            outputs($sformatf("REF stopped %s, after the REF synchroniser", level ? "high" : "low"));
            repeat (4) @(negedge ref_clk);
            #(SETTLE);
            outputs($sformatf("REF stopped %s, word applied", level ? "high" : "low"));
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
