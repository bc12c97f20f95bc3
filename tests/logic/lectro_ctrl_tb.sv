// Self-checking testbench of lectro_ctrl
`timescale 1ns / 1ps

module lectro_ctrl_tb;

    localparam real ClockHalf = 417.0;
    localparam real Setup = 5.0;
    localparam real Hold = 5.0;
    localparam real WritePulse = 40.0;
    localparam logic [4:0] ResetCode = 5'd17;

    logic        rst_n;
    logic        en;
    logic [4:0]  trim;
    logic        trim_we;
    logic        trim_range;
    logic        range;
    logic        clk;
    logic        rng;
    logic [30:0] tf;
    logic [30:0] ts;

    lectro_ctrl dut (.*);

    // bench model of the two registers
    logic [4:0] fast_code;
    logic [4:0] slow_code;

    int checks = 0;
    int failures = 0;

    // the oscillator clock, about 1.2 MHz, stops low while en is low
    initial clk = 1'b0;
    always #(ClockHalf) clk = en ? !clk : 1'b0;

    // code c switches in 31 - c units, the low-order bits first
    function automatic logic [30:0] thermometer(input logic [4:0] code);
        return {31{1'b1}} >> code;
    endfunction

    task automatic expect_outputs(input logic rng_want, input string where);
        logic [30:0] tf_want;
        logic [30:0] ts_want;
        tf_want = rng_want ? 31'd0 : thermometer(fast_code);
        ts_want = rng_want ? thermometer(slow_code) : 31'd0;
        checks++;
        if (rng !== rng_want || tf !== tf_want || ts !== ts_want) begin
            failures++;
            $display("FAIL %s at %0.1f ns: rng %b tf %b ts %b, expected rng %b tf %b ts %b (fast %0d, slow %0d)",
                     where, $realtime, rng, tf, ts, rng_want, tf_want, ts_want, fast_code, slow_code);
        end
    endtask

    // write through the port with setup and hold around the rising edge of trim_we
    task automatic write_code(input logic slow, input logic [4:0] code);
        trim = code;
        trim_range = slow;
        #(Setup) trim_we = 1'b1;

        // Other values after the hold time must not land, because only the edge writes.
        #(Hold);
        trim = ~code;
        trim_range = !slow;
        #(WritePulse - Hold) trim_we = 1'b0;
        #(Setup);
        if (slow) slow_code = code;
        else fast_code = code;
    endtask

    // read both registers through the decoder while disabled
    task automatic read_back(input string where);
        range = 1'b0;
        #1 expect_outputs(1'b0, {where, ", fast range"});
        range = 1'b1;
        #1 expect_outputs(1'b1, {where, ", slow range"});
        #(Setup);
    endtask

    // one change of range while running, placed just before or just after a clk edge
    task automatic change_range_running(input logic to, input bit before_edge);
        string where;
        where = $sformatf("range to %b %s an edge", to, before_edge ? "just before" : "just after");

        @(posedge clk);
        if (before_edge) #(2 * ClockHalf - Setup);
        else #(Hold);
        range = to;
        #1 expect_outputs(!to, {where, ", at once"});

        @(posedge clk);
        #1 expect_outputs(!to, {where, ", after the first edge"});
        #(2 * ClockHalf - 2) expect_outputs(!to, {where, ", before the second edge"});
        @(posedge clk);
        #1 expect_outputs(to, {where, ", after the second edge"});
    endtask

    // reset asserted between the data and the write edge, or while trim_we is high
    task automatic reset_during_write(input logic slow, input bit edge_first);
        string where;
        where = $sformatf("reset during a %s write", slow ? "slow" : "fast");
        where = {where, edge_first ? ", after the edge" : ", before the edge"};

        write_code(1'b0, 5'd3);
        write_code(1'b1, 5'd29);
        read_back({where, ", before"});

        trim = 5'd9;
        trim_range = slow;
        #(Setup);
        if (edge_first) begin
            trim_we = 1'b1;
            #(Hold) rst_n = 1'b0;
        end else begin
            rst_n = 1'b0;
            #(Hold) trim_we = 1'b1;
        end
        fast_code = ResetCode;
        slow_code = ResetCode;

        // rst_n holds rng low, so only the fast register shows
        range = 1'b1;
        #20 expect_outputs(1'b0, {where, ", in reset"});

        // rst_n returns while trim_we is still high, which gives no edge
        rst_n = 1'b1;
        #(Setup) trim_we = 1'b0;
        #(Setup) read_back({where, ", after reset"});

        write_code(slow, 5'd9);
        write_code(!slow, 5'd22);
        read_back({where, ", next write"});
    endtask

    // watchdog: a bench that stops short prints no failures line
    initial begin
        #2_000_000;
        $fatal(1, "lectro_ctrl_tb did not finish within 2 ms of simulated time");
    end

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        trim = 5'd0;
        trim_we = 1'b0;
        trim_range = 1'b0;
        range = 1'b0;
        fast_code = ResetCode;
        slow_code = ResetCode;

        // reset code
        #10 expect_outputs(1'b0, "in reset, range low");
        range = 1'b1;
        #1 expect_outputs(1'b0, "in reset, range high");
        range = 1'b0;
        #10 rst_n = 1'b1;
        #1 expect_outputs(1'b0, "after reset");
        if ($countones(tf) != 14) begin
            failures++;
            $display("FAIL reset code switches in %0d fast units, expected 14", $countones(tf));
        end
        checks++;
        read_back("after reset");

        // every code in both ranges, each write leaving the other register alone
        for (int code = 0; code < 32; code++) begin
            write_code(1'b0, code[4:0]);
            read_back($sformatf("fast code %0d", code));
            write_code(1'b1, 5'd31 - code[4:0]);
            read_back($sformatf("slow code %0d", 31 - code));
        end

        // range while disabled follows the pin without clk
        repeat (3) begin
            range = 1'b1;
            #1 expect_outputs(1'b1, "disabled, range high");
            #(Setup) range = 1'b0;
            #1 expect_outputs(1'b0, "disabled, range low");
            #(Setup);
        end
        if (clk !== 1'b0) begin
            failures++;
            $display("FAIL clk ran while en was low");
        end
        checks++;

        // range while running passes two clk edges
        write_code(1'b0, 5'd6);
        write_code(1'b1, 5'd25);
        en = 1'b1;
        #1 expect_outputs(1'b0, "enabled");
        change_range_running(1'b1, 1'b1);
        change_range_running(1'b0, 1'b1);
        change_range_running(1'b1, 1'b0);
        change_range_running(1'b0, 1'b0);

        // en dropped between the two edges loads the pin at once
        @(posedge clk);
        #(Hold) range = 1'b1;
        @(posedge clk);
        #(Hold) en = 1'b0;
        #1 expect_outputs(1'b1, "en dropped after one edge");
        en = 1'b1;
        range = 1'b0;
        #1 expect_outputs(1'b1, "enabled again, range low");
        @(posedge clk);
        @(posedge clk);
        #1 expect_outputs(1'b0, "enabled again, after the second edge");

        // writes while running reach the selected bank at once
        for (int code = 0; code < 32; code++) begin
            write_code(1'b0, code[4:0]);
            expect_outputs(1'b0, $sformatf("running, fast code %0d", code));
        end
        change_range_running(1'b1, 1'b1);
        for (int code = 0; code < 32; code++) begin
            write_code(1'b1, code[4:0]);
            expect_outputs(1'b1, $sformatf("running, slow code %0d", code));
        end

        // reset while running clears rng at once, and the pin returns through the flops
        rst_n = 1'b0;
        fast_code = ResetCode;
        slow_code = ResetCode;
        #1 expect_outputs(1'b0, "reset while running");
        #20 rst_n = 1'b1;
        #1 expect_outputs(1'b0, "reset released while running");
        @(posedge clk);
        #1 expect_outputs(1'b0, "reset released, after the first edge");
        @(posedge clk);
        #1 expect_outputs(1'b1, "reset released, after the second edge");
        en = 1'b0;
        #(2 * ClockHalf);

        // reset in the middle of a write
        reset_during_write(1'b0, 1'b0);
        reset_during_write(1'b0, 1'b1);
        reset_during_write(1'b1, 1'b0);
        reset_during_write(1'b1, 1'b1);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
