// Reset testbench of lectro_ctrl: no output bit may be x or z after reset
`timescale 1ns / 1ps

module lectro_ctrl_reset_tb;

    localparam real ClockHalf = 417.0;
    localparam int Copies = 4;
    localparam int Points = 7;

    logic        rst_n;
    logic [4:0]  trim;
    logic        trim_we;
    logic        trim_range;
    logic        clk;

    // one copy for each power-up state of en and range
    logic [Copies-1:0] en;
    logic [Copies-1:0] range;
    logic [Copies-1:0] rng;
    logic [30:0]       tf [Copies];
    logic [30:0]       ts [Copies];

    int unknown_outputs = 0;
    int points = 0;

    initial clk = 1'b0;
    always #(ClockHalf) clk = !clk;

    for (genvar copy = 0; copy < Copies; copy++) begin : copies
        lectro_ctrl dut (
            .rst_n(rst_n),
            .en(en[copy]),
            .trim(trim),
            .trim_we(trim_we),
            .trim_range(trim_range),
            .range(range[copy]),
            .clk(clk && en[copy]),
            .rng(rng[copy]),
            .tf(tf[copy]),
            .ts(ts[copy])
        );
    end

    task automatic sample(input string where);
        int unknown;
        points++;
        for (int copy = 0; copy < Copies; copy++) begin
            unknown = $countbits({rng[copy], tf[copy], ts[copy]}, 1'bx, 1'bz);
            if (unknown != 0)
                $display("UNKNOWN %s, en %b range %b: %0d bits, rng %b tf %b ts %b",
                         where, en[copy], range[copy], unknown, rng[copy], tf[copy], ts[copy]);
            unknown_outputs += unknown;
        end
    endtask

    initial begin
        #2_000_000;
        $fatal(1, "lectro_ctrl_reset_tb did not finish within 2 ms of simulated time");
    end

    initial begin
        // power-up with every input driven and rst_n low
        rst_n = 1'b0;
        trim = 5'd0;
        trim_we = 1'b0;
        trim_range = 1'b0;
        en = 4'b1100;
        range = 4'b1010;
        #100 sample("power-up, in reset");
        rst_n = 1'b1;
        #1 sample("power-up, reset released");
        #(6 * ClockHalf) sample("power-up, three clk periods later");

        // rst_n low while disabled, range low and high
        en = '0;
        range = '0;
        #(2 * ClockHalf) rst_n = 1'b0;
        #1 sample("disabled, range low, in reset");
        #20 rst_n = 1'b1;
        #1 sample("disabled, range low, reset released");
        range = '1;
        #20 rst_n = 1'b0;
        #1 sample("disabled, range high, in reset");
        #20 rst_n = 1'b1;
        #1 sample("disabled, range high, reset released");

        if (points != Points)
            $fatal(1, "lectro_ctrl_reset_tb reached %0d of its %0d sampling points", points, Points);
        $display("%0d points, %0d copies", points, Copies);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
