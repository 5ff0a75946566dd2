`timescale 1ns / 1fs

module cp_ctrl_tb;

    localparam logic [15:0] MASK = 16'h03f7;
    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] PINS = 2'd2;
    localparam logic [1:0] SPARE = 2'd3;

    localparam int MESSAGES = 40;
    localparam int WATCHDOG = 2_000_000;
    localparam int STOPPED_WAIT = 5000;
    localparam int WORDS = 256;
    localparam int BURST = 8;
    localparam int SEED = 20261;

    // pins sampled this long after a REF falling edge, and resets placed this long after an event
    localparam real SETTLE = 0.0005;

    logic        bus_clk = 1'b0;
    logic        ref_clk = 1'b1;
    logic        rst_n;
    logic        bus_write = 1'b0;
    logic [1:0]  bus_addr = CONTROL;
    logic [15:0] bus_wdata = 16'h0000;
    logic [15:0] bus_rdata;
    logic        bus_ready;
    logic [3:0]  fuse_trim = 4'd8;
    logic [2:0]  pin_range;
    logic [3:0]  pin_trim;
    logic        pin_tm_up;
    logic        pin_tm_dn;

    cp_ctrl dut (.*);

    // every half period is a whole number of 2 ps steps and ref_clk starts 3 ps late, so bus edges fall on
    // even and REF edges on odd picoseconds and never coincide
    real bus_half = 5.0;
    real ref_half = 30.548;
    bit  ref_run = 1'b1;

    always #(bus_half) bus_clk = ~bus_clk;

    initial begin
        #0.003;
        forever begin
            #(ref_half);
            if (ref_run) ref_clk = ~ref_clk;
        end
    end

    function automatic real half_period(input real period);
        return 0.002 * $rtoi(period * 250.0 + 0.5);
    endfunction

    function automatic int wait_limit();
        return 64 + 16 * $rtoi(ref_half / bus_half + 1.0);
    endfunction

    function automatic logic [15:0] pin_word();
        return {6'd0, pin_tm_dn, pin_tm_up, pin_trim, 1'b0, pin_range};
    endfunction

    // counts and messages
    string case_name = "start";
    int checks = 0;
    int failures = 0;
    int case_checks = 0;
    int case_failures = 0;
    int seed = SEED;

    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (failures <= MESSAGES) $display("FAIL %.3f ns, %s: %s", $realtime, case_name, what);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        case_checks++;
        if (!ok) fail(what);
    endtask

    task automatic check_word(input logic [15:0] actual, input logic [15:0] expected, input string what);
        checks++;
        case_checks++;
        if (actual !== expected) fail($sformatf("%s is %h, expected %h", what, actual, expected));
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %-22s checks %7d  failures %0d", case_name, case_checks, case_failures);
    endtask

    // reference model
    logic [15:0] model_word = 16'h0000;
    logic [15:0] model_pins = 16'h0000;
    bit pending_word = 1'b0;
    bit pending_acknowledge = 1'b0;
    int ref_edges = 0;
    int bus_edges = 0;
    int bus_sync = 0;
    int ref_sync = 0;
    int model_taken = 0;

    logic [15:0] accepted [0:WORDS-1];
    logic [15:0] observed [0:WORDS-1];
    int accepted_count = 0;
    int observed_count = 0;
    logic [15:0] last_observed;

    function automatic bit model_applied();
        return !pending_word && !pending_acknowledge;
    endfunction

    function automatic bit model_ready();
        return rst_n === 1'b1 && model_applied() && bus_sync >= 2;
    endfunction

    function automatic logic [15:0] model_read(input logic [1:0] address);
        case (address)
            CONTROL: return model_word;
            STATUS:  return {15'd0, model_applied()};
            PINS:    return model_pins;
            default: return 16'h0000;
        endcase
    endfunction

    always @(negedge rst_n) begin
        pending_word = 1'b0;
        pending_acknowledge = 1'b0;
        bus_sync = 0;
        ref_sync = 0;
        model_word = 16'h0000;
        model_pins = 16'h0000;
    end

    // the fuses are held steady over the release, so their value at the rising edge stands
    always @(posedge rst_n) begin
        model_word = {8'd0, fuse_trim, 4'd0};
        model_pins = model_word;
    end

    always @(posedge bus_clk)
        if (rst_n !== 1'b1) begin
            check(bus_ready === 1'b0, "bus_ready high during reset");
        end else begin
            check(bus_ready === model_ready(), $sformatf("bus_ready is %b, expected %b", bus_ready, model_ready()));
            check_word(bus_rdata, model_read(bus_addr), $sformatf("bus_rdata at address %0d", bus_addr));
            check_word(pin_word(), model_pins, "pin word");

            if (model_ready() && bus_write === 1'b1) begin
                model_taken++;
                if (bus_addr === CONTROL) begin
                    model_word = bus_wdata & MASK;
                    pending_word = 1'b1;
                    ref_edges = 0;
                    if (accepted_count < WORDS) accepted[accepted_count] = model_word;
                    accepted_count++;
                end
            end

            if (pending_acknowledge) begin
                bus_edges++;
                if (bus_edges == 2) pending_acknowledge = 1'b0;
            end

            if (bus_sync < 2) bus_sync++;
        end

    always @(negedge ref_clk)
        if (rst_n === 1'b1) begin
            if (ref_sync >= 2 && pending_word) begin
                ref_edges++;
                if (ref_edges == 3) begin
                    model_pins = model_word;
                    pending_word = 1'b0;
                    pending_acknowledge = 1'b1;
                    bus_edges = 0;
                end
            end

            if (ref_sync < 2) ref_sync++;
        end

    // pins against the model just after each REF falling edge, and the sequence of words they show
    real last_ref_fall = -1.0;

    always @(negedge ref_clk) begin
        last_ref_fall = $realtime;
        #(SETTLE);
        if (rst_n === 1'b1) begin
            check_word(pin_word(), model_pins, "pin word after a REF falling edge");
            if (pin_word() !== last_observed) begin
                if (observed_count < WORDS) observed[observed_count] = pin_word();
                observed_count++;
                last_observed = pin_word();
            end
        end
    end

    // outside reset the pins may only move on a REF falling edge
    always @(pin_range, pin_trim, pin_tm_up, pin_tm_dn)
        if (rst_n === 1'b1 && $realtime != last_ref_fall)
            fail($sformatf("pins changed to %h away from a REF falling edge", pin_word()));

    int bus_cycles = 0;

    always @(posedge bus_clk) begin
        bus_cycles++;
        if (bus_cycles == WATCHDOG) begin
            fail("watchdog: the bench ran out of bus cycles");
            report();
        end
    end

    // bus master
    task automatic cycles(input int count);
        repeat (count) @(negedge bus_clk);
    endtask

    task automatic read_reg(input logic [1:0] address, output logic [15:0] data);
        @(negedge bus_clk);
        bus_write = 1'b0;
        bus_addr = address;
        @(posedge bus_clk);
        data = bus_rdata;
    endtask

    // the master holds bus_write until bus_ready lets the word in, for at most limit cycles
    task automatic write_reg(input logic [1:0] address, input logic [15:0] data, input int limit, output bit taken);
        @(negedge bus_clk);
        bus_addr = address;
        bus_wdata = data;
        bus_write = 1'b1;
        taken = 1'b0;
        for (int count = 0; count < limit && !taken; count++) begin
            @(posedge bus_clk);
            taken = bus_ready === 1'b1;
        end
        @(negedge bus_clk);
        bus_write = 1'b0;
    endtask

    task automatic write_word(input logic [15:0] data);
        bit taken;
        write_reg(CONTROL, data, wait_limit(), taken);
        check(taken, $sformatf("write of %h never taken", data));
    endtask

    task automatic poll_applied(input int limit, output int polls, output bit applied);
        logic [15:0] status;
        applied = 1'b0;
        for (polls = 1; polls <= limit; polls++) begin
            read_reg(STATUS, status);
            if (status[0] === 1'b1) begin
                applied = 1'b1;
                break;
            end
        end
    endtask

    task automatic settle();
        int polls;
        bit applied;
        poll_applied(wait_limit(), polls, applied);
        check(applied, "APPLIED never returned");
    endtask

    task automatic expect_reg(input logic [1:0] address, input logic [15:0] expected, input string what);
        logic [15:0] data;
        read_reg(address, data);
        check_word(data, expected, what);
    endtask

    task automatic reset(input int hold);
        @(negedge bus_clk);
        bus_write = 1'b0;
        rst_n = 1'b0;
        cycles(hold);
        rst_n = 1'b1;
    endtask

    task automatic set_clocks(input real bus_period, input real ref_period);
        bus_half = half_period(bus_period);
        ref_half = half_period(ref_period);
    endtask

    task automatic clear_logs();
        accepted_count = 0;
        observed_count = 0;
        last_observed = pin_word();
    endtask

    task automatic compare_logs(input string what);
        check(accepted_count == observed_count,
              $sformatf("%s: %0d words accepted, %0d seen on the pins", what, accepted_count, observed_count));
        for (int index = 0; index < accepted_count && index < observed_count && index < WORDS; index++)
            check_word(observed[index], accepted[index], $sformatf("%s: word %0d on the pins", what, index));
    endtask

    function automatic logic [15:0] next_word(input logic [15:0] previous);
        logic [15:0] word;
        do word = $random(seed); while (((word ^ previous) & MASK) == 16'h0000);
        return word;
    endfunction

    // cases
    task automatic reset_values();
        logic [3:0] fuses [0:6] = '{4'd0, 4'd15, 4'd5, 4'd10, 4'd8, 4'd3, 4'd12};
        logic [15:0] word;

        begin_case("reset values");
        foreach (fuses[index]) begin
            word = {8'd0, fuses[index], 4'd0};
            @(negedge bus_clk);
            rst_n = 1'b0;
            fuse_trim = ~fuses[index];
            cycles(3);
            fuse_trim = fuses[index];
            cycles(3);
            rst_n = 1'b1;

            // during the bus synchroniser, then after it, then after the REF one
            check_word(pin_word(), word, "pin word at release");
            expect_reg(CONTROL, word, "CONTROL in the synchroniser window");
            expect_reg(STATUS, 16'h0001, "STATUS in the synchroniser window");
            cycles(2);
            check(bus_ready === 1'b1, "bus_ready after the bus synchroniser");
            expect_reg(CONTROL, word, "CONTROL after reset");
            expect_reg(STATUS, 16'h0001, "STATUS after reset");
            expect_reg(PINS, word, "PINS after reset");
            expect_reg(SPARE, 16'h0000, "address 3 after reset");
            repeat (4) @(negedge ref_clk);
            cycles(1);
            expect_reg(PINS, word, "PINS after the REF synchroniser");
            check_word(pin_word(), word, "pin word after the REF synchroniser");

            // the fuses count only at reset
            fuse_trim = fuses[index] + 4'd1;
            repeat (3) @(negedge ref_clk);
            expect_reg(CONTROL, word, "CONTROL after a fuse change");
            check_word(pin_word(), word, "pin word after a fuse change");
            fuse_trim = fuses[index];
        end

        // reset released with REF stopped
        @(negedge ref_clk);
        ref_run = 1'b0;
        fuse_trim = 4'd6;
        reset(4);
        cycles(4);
        expect_reg(CONTROL, 16'h0060, "CONTROL after reset with REF stopped");
        expect_reg(PINS, 16'h0060, "PINS after reset with REF stopped");
        expect_reg(STATUS, 16'h0001, "STATUS after reset with REF stopped");
        ref_run = 1'b1;
        repeat (4) @(negedge ref_clk);
        check_word(pin_word(), 16'h0060, "pin word once REF runs");
        end_case();
    endtask

    task automatic fields();
        logic [15:0] word;
        int polls;
        bit applied;

        begin_case("fields");
        for (int bit_index = 0; bit_index < 16; bit_index++)
            for (int pass = 0; pass < 2; pass++) begin
                word = pass == 0 ? 16'h0001 << bit_index : ~(16'h0001 << bit_index);
                write_word(word);
                expect_reg(CONTROL, word & MASK, $sformatf("CONTROL after a write of %h", word));
                poll_applied(wait_limit(), polls, applied);
                check(applied, $sformatf("APPLIED after a write of %h", word));
                expect_reg(PINS, word & MASK, $sformatf("PINS after a write of %h", word));
                check(pin_range === word[2:0], $sformatf("pin_range after a write of %h", word));
                check(pin_trim === word[7:4], $sformatf("pin_trim after a write of %h", word));
                check(pin_tm_up === word[8], $sformatf("pin_tm_up after a write of %h", word));
                check(pin_tm_dn === word[9], $sformatf("pin_tm_dn after a write of %h", word));
            end
        end_case();
    endtask

    task automatic read_only();
        logic [15:0] kept;
        bit taken;

        begin_case("read-only addresses");
        write_word(16'h0125);
        settle();
        kept = 16'h0125;
        for (int address = 1; address < 4; address++)
            for (int pass = 0; pass < 3; pass++) begin
                write_reg(address[1:0], pass == 0 ? 16'hffff : pass == 1 ? 16'h0000 : 16'h02da, 4, taken);
                check(taken, $sformatf("write to address %0d refused", address));
                check(bus_ready === 1'b1, $sformatf("bus_ready after a write to address %0d", address));
                repeat (4) @(negedge ref_clk);
                cycles(2);
                expect_reg(CONTROL, kept, $sformatf("CONTROL after a write to address %0d", address));
                expect_reg(STATUS, 16'h0001, $sformatf("STATUS after a write to address %0d", address));
                expect_reg(PINS, kept, $sformatf("PINS after a write to address %0d", address));
                expect_reg(SPARE, 16'h0000, $sformatf("address 3 after a write to address %0d", address));
            end
        end_case();
    endtask

    // words attempted interval apart, each held until it is taken
    task automatic burst(input real interval, input string what);
        real start;
        real due;
        logic [15:0] word;
        bit taken;
        int count;

        clear_logs();
        word = model_word;
        @(negedge bus_clk);
        start = $realtime;
        for (int index = 0; index < BURST; index++) begin
            word = next_word(word);
            due = start + index * interval;
            for (count = 0; $realtime < due && count < wait_limit(); count++) begin
                bus_write = 1'b0;
                @(negedge bus_clk);
            end
            bus_addr = CONTROL;
            bus_wdata = word;
            bus_write = 1'b1;
            taken = 1'b0;
            for (count = 0; count < wait_limit() && !taken; count++) begin
                @(posedge bus_clk);
                taken = bus_ready === 1'b1;
            end
            check(taken, $sformatf("%s: word %0d never taken", what, index));
            @(negedge bus_clk);
        end
        bus_write = 1'b0;
        settle();
        repeat (2) @(negedge ref_clk);
        cycles(2);
        compare_logs(what);
    endtask

    task automatic ratios();
        real bus_periods [0:7] = '{10.0, 200.0, 200.0, 10.0, 10.0, 5.0, 1000.0, 10.0};
        real ref_periods [0:7] = '{61.096, 61.096, 20.0, 10.6, 9.4, 8.0, 1600.0, 1000.0};
        real ref_period;
        string what;

        begin_case("back-to-back writes");
        foreach (bus_periods[index]) begin
            @(negedge bus_clk);
            rst_n = 1'b0;
            set_clocks(bus_periods[index], ref_periods[index]);
            cycles(4);
            rst_n = 1'b1;
            ref_period = 2.0 * ref_half;
            what = $sformatf("bus %.3f ns, REF %.3f ns", 2.0 * bus_half, ref_period);
            burst(20.0, {what, ", 20 ns apart"});
            burst(ref_period, {what, ", one REF period apart"});
            burst(2.0 * ref_period, {what, ", two REF periods apart"});
        end
        set_clocks(10.0, 61.096);
        end_case();
    endtask

    task automatic stopped();
        logic [15:0] kept;
        bit taken;
        int held;

        begin_case("REF stopped");
        reset(4);
        cycles(2);
        write_word(16'h0153);
        settle();
        kept = 16'h0153;

        // stopped high, then a second word held on the bus through the restart
        @(posedge ref_clk);
        ref_run = 1'b0;
        write_word(16'h0261);
        bus_addr = STATUS;
        for (held = 0; held < STOPPED_WAIT; held++) begin
            @(posedge bus_clk);
            if (bus_ready !== 1'b0 || bus_rdata !== 16'h0000 || pin_word() !== kept) break;
        end
        check(held == STOPPED_WAIT, $sformatf("word acknowledged or pins moved after %0d cycles with REF stopped", held));
        write_reg(CONTROL, 16'h0372, STOPPED_WAIT, taken);
        check(!taken, "second write taken with REF stopped");
        check_word(pin_word(), kept, "pin word with REF stopped");
        @(negedge bus_clk);
        bus_addr = CONTROL;
        bus_wdata = 16'h0372;
        bus_write = 1'b1;
        ref_run = 1'b1;
        taken = 1'b0;
        for (int count = 0; count < wait_limit() && !taken; count++) begin
            @(posedge bus_clk);
            taken = bus_ready === 1'b1;
        end
        check(taken, "held write not taken once REF runs");
        @(negedge bus_clk);
        bus_write = 1'b0;
        settle();
        expect_reg(PINS, 16'h0372, "PINS after REF restarts");

        // stopped low, then a reset clears the word on its way
        @(negedge ref_clk);
        ref_run = 1'b0;
        write_word(16'h00e6);
        cycles(STOPPED_WAIT);
        expect_reg(STATUS, 16'h0000, "STATUS with REF stopped");
        check(bus_ready === 1'b0, "bus_ready with REF stopped");
        check_word(pin_word(), 16'h0372, "pin word with REF stopped");
        fuse_trim = 4'd11;
        reset(4);
        cycles(4);
        expect_reg(STATUS, 16'h0001, "STATUS after a reset with REF stopped");
        expect_reg(CONTROL, 16'h00b0, "CONTROL after a reset with REF stopped");
        expect_reg(PINS, 16'h00b0, "PINS after a reset with REF stopped");

        // a word written while REF has yet to leave reset
        write_word(16'h0247);
        cycles(STOPPED_WAIT);
        expect_reg(STATUS, 16'h0000, "STATUS with REF stopped since reset");
        check_word(pin_word(), 16'h00b0, "pin word with REF stopped since reset");
        ref_run = 1'b1;
        settle();
        expect_reg(PINS, 16'h0247, "PINS once REF leaves reset");
        check_word(pin_word(), 16'h0247, "pin word once REF leaves reset");
        fuse_trim = 4'd8;
        end_case();
    endtask

    // reset placed just after the given event of a write on its way
    task automatic reset_during(input int point, input string what);
        bit taken;
        int count;
        logic [15:0] word;

        word = next_word(model_word);
        fuse_trim = word[15:12];
        @(negedge bus_clk);
        bus_addr = CONTROL;
        bus_wdata = word;
        bus_write = 1'b1;
        taken = 1'b0;
        for (count = 0; count < wait_limit() && !taken; count++) begin
            @(posedge bus_clk);
            taken = bus_ready === 1'b1;
        end
        check(taken, $sformatf("%s: write never taken", what));
        #(SETTLE);
        bus_write = 1'b0;

        for (count = 0; count < wait_limit(); count++) begin
            if (point <= 2 && pending_word && ref_edges == point) break;
            if (point >= 3 && pending_acknowledge && bus_edges == point - 3) break;
            @(negedge ref_clk or posedge bus_clk);
            #(SETTLE);
        end
        check(count < wait_limit(), $sformatf("%s: point never reached", what));
        rst_n = 1'b0;
        #(SETTLE);
        check_word(pin_word() & 16'h0307, 16'h0000, $sformatf("%s: pins in reset", what));
        check(bus_ready === 1'b0, $sformatf("%s: bus_ready in reset", what));
        cycles(3);
        rst_n = 1'b1;
        cycles(2);
        expect_reg(STATUS, 16'h0001, $sformatf("%s: STATUS after reset", what));
        expect_reg(CONTROL, {8'd0, word[15:12], 4'd0}, $sformatf("%s: CONTROL after reset", what));
        expect_reg(PINS, {8'd0, word[15:12], 4'd0}, $sformatf("%s: PINS after reset", what));
        write_word(word);
        settle();
        expect_reg(PINS, word & MASK, $sformatf("%s: PINS after the next write", what));
        fuse_trim = 4'd8;
    endtask

    task automatic resets();
        real bus_periods [0:2] = '{10.0, 200.0, 10.0};
        real ref_periods [0:2] = '{61.096, 61.096, 1000.0};
        string points [0:4] = '{"before f1", "after f1", "after f2", "after f3", "after b1"};

        begin_case("reset during a write");
        foreach (bus_periods[clock]) begin
            @(negedge bus_clk);
            rst_n = 1'b0;
            set_clocks(bus_periods[clock], ref_periods[clock]);
            cycles(4);
            rst_n = 1'b1;
            cycles(4);
            for (int point = 0; point < 5; point++)
                reset_during(point, $sformatf("bus %.0f ns, REF %.3f ns, reset %s", 2.0 * bus_half, 2.0 * ref_half,
                                              points[point]));
        end
        set_clocks(10.0, 61.096);
        end_case();
    endtask

    // the procedure's own sequence: REF started, the word written, STATUS polled up to its limit,
    // PINS read, REF stopped for the reading, which the die's current settles through
    task automatic replay();
        string path;
        string line;
        int file;
        logic [15:0] words [0:WORDS-1];
        logic [15:0] data;
        int count;
        int poll_limit;
        int polls;
        int most = 0;
        bit applied;

        begin_case("trim replay");
        foreach (words[index]) words[index] = 16'hxxxx;
        if (!$value$plusargs("polls=%d", poll_limit) || poll_limit < 1) begin
            fail("no +polls= limit of status reads");
        end else if (!$value$plusargs("writes=%s", path)) begin
            fail("no +writes= file of trim writes");
        end else begin
            file = $fopen(path, "r");
            check(file != 0, $sformatf("cannot open %s", path));
            count = 0;
            if (file != 0) begin
                while ($fgets(line, file) > 0) count++;
                $fclose(file);
            end
            check(count > 0 && count <= WORDS, $sformatf("%0d lines in %s", count, path));
            if (count > 0 && count <= WORDS) $readmemh(path, words, 0, count - 1);
            for (int index = 0; index < count && index < WORDS; index++)
                check(!$isunknown(words[index]), $sformatf("line %0d of %s is no hex word", index + 1, path));

            // a die leaves reset with blank fuses and REF stopped. REF runs two periods first, so that the
            // generator's next edge is due within half a period of a restart
            repeat (2) @(negedge ref_clk);
            fuse_trim = 4'd0;
            ref_run = 1'b0;
            reset(4);
            cycles(4);
            expect_reg(PINS, 16'h0000, "PINS of a die leaving reset");
            for (int index = 0; index < count; index++) begin
                ref_run = 1'b1;
                write_word(words[index]);
                poll_applied(poll_limit, polls, applied);
                check(applied, $sformatf("APPLIED not seen in %0d polls after %h", poll_limit, words[index]));
                if (polls > most) most = polls;
                read_reg(PINS, data);
                ref_run = 1'b0;
                check_word(data, words[index], "PINS after a trim write");
                cycles(STOPPED_WAIT);
                check_word(pin_word(), words[index], "pin word through a reading with REF stopped");
            end
            ref_run = 1'b1;
            fuse_trim = 4'd8;
            $display("trim replay: %0d words, at most %0d of %0d status polls", count, most, poll_limit);
        end
        end_case();
    endtask

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // reset goes from X to 0 at time 0, so that the flops see an edge
    initial begin
        rst_n = 1'b0;
        set_clocks(10.0, 61.096);
        cycles(4);
        rst_n = 1'b1;
        cycles(2);

        reset_values();
        fields();
        read_only();
        ratios();
        stopped();
        resets();
        replay();

        begin_case("end");
        check(model_taken > 0, "no write reached the model");
        report();
    end

endmodule
