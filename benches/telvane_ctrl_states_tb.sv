// ----------------------------------------------------------------------------
// telvane_ctrl_states_tb.sv : supply switches from every register state
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module telvane_ctrl_states_tb;

    localparam time PERIOD = 1000;
    localparam time SAMPLE = 250;
    localparam int  CYCLES = 40;
    localparam int  SHOWN  = 10;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       range;
    logic [2:0] sel;
    logic [5:0] trim;
    wire        buf_en;
    wire        mux_en;
    wire  [2:0] mux_sel;
    wire        sup_vdd;
    wire        sup_18;
    wire  [5:0] trim_code;

    telvane_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .range     (range),
        .sel       (sel),
        .trim      (trim),
        .buf_en    (buf_en),
        .mux_en    (mux_en),
        .mux_sel   (mux_sel),
        .sup_vdd   (sup_vdd),
        .sup_18    (sup_18),
        .trim_code (trim_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;
    int checked  = 0;

    task automatic fail(input string what, input int start);
        failures++;
        if (failures <= SHOWN)
            $display("failure %0d, start state %0d, %0d ns: %s", failures, start, $time, what);
    endtask

    // both switches closed, or one rail straight to the other
    task automatic check(inout logic [1:0] seen, input int start);
        logic [1:0] now;
        now = {sup_18, sup_vdd};
        checked++;
        if (now === 2'b11)
            fail("both supply switches closed", start);
        if (^now === 1'bx)
            fail("a supply switch drive is unknown", start);
        if ((seen === 2'b01 && now === 2'b10) || (seen === 2'b10 && now === 2'b01))
            fail("supply moved from one rail to the other without an edge with both open", start);
        seen = now;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // Each start deposits one value of every register that the switches
    // depend on (state, supply, range_q, en_q; 256 in all), out of reset,
    // then runs with en and range toggling.
    integer seed = 5;

    initial begin
        logic [1:0] seen;
        rst_n = 1'b1;
        en    = 1'b1;
        range = 1'b0;
        sel   = 3'd1;
        trim  = 6'd32;

        for (int start = 0; start < 256; start++) begin
            @(negedge clk);
            dut.state   = start[2:0];
            dut.supply  = start[4:3];
            dut.range_q = start[5];
            dut.en_q    = start[6];
            range       = start[7];
            en          = 1'b1;
            #(1);
            seen = {sup_18, sup_vdd};
            if (seen === 2'b11)
                fail("both supply switches closed at the start", start);

            for (int step = 0; step < CYCLES; step++) begin
                @(posedge clk);
                #(SAMPLE);
                check(seen, start);
                if (($unsigned($random(seed)) % 100) < 15)
                    range = ~range;
                if (($unsigned($random(seed)) % 100) < 5)
                    en = ~en;
            end
        end

        $display("state checks: %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
