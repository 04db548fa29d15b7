// ----------------------------------------------------------------------------
// telvane_ctrl_reset_tb.sv : unknown outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module telvane_ctrl_reset_tb;

    localparam time PERIOD = 1000;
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

    // The clock may be held low, as at power-up before the bench starts it.
    logic clock_on = 1'b0;

    always #(PERIOD / 2) clk = clock_on & ~clk;

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    int unknown = 0;
    int checks  = 0;
    int shown   = 0;

    task automatic count_unknown(input string when);
        logic [13:0] outputs;
        int          bits;
        outputs = {buf_en, mux_en, mux_sel, sup_vdd, sup_18, trim_code};
        bits    = 0;
        for (int i = 0; i < 14; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        checks++;
        if (bits > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown: %0d bits %s (buf_en %b, mux_en %b, mux_sel %b, sup_vdd %b, sup_18 %b, trim_code %b)",
                     bits, when, buf_en, mux_en, mux_sel, sup_vdd, sup_18, trim_code);
        end
        unknown += bits;
    endtask

    // ------------------------------------------------------------------------
    // Reset at power-up with the clock held
    // ------------------------------------------------------------------------
    // Every flop is unknown and no edge arrives before rst_n rises, so a flop
    // left out of reset stays unknown into the sequence.
    task automatic reset_at_power_up(input int after);
        #(300);
        rst_n = 1'b0;
        #(100);
        count_unknown("at power-up, just after rst_n fell");
        #(500);
        en    = 1'b1;
        range = 1'b1;
        sel   = 3'd2;
        trim  = 6'd45;
        #(500);
        rst_n = 1'b1;
        #(100);
        count_unknown("at power-up, just after rst_n rose");
        clock_on = 1'b1;
        for (int edges = 1; edges <= after; edges++) begin
            @(negedge clk);
            count_unknown($sformatf("at edge %0d after power-up", edges));
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset from unknown inputs, released into en low and en high
    // ------------------------------------------------------------------------
    // The inputs are unknown before and during reset, with the clock running,
    // and take known values one cycle before rst_n is released.
    task automatic reset_from_unknown(input logic enable, input int after);
        en    = 1'bx;
        range = 1'bx;
        sel   = 3'bx;
        trim  = 6'bx;
        repeat (3) @(negedge clk);
        #(100);
        rst_n = 1'b0;
        #(100);
        count_unknown("just after rst_n fell");
        repeat (3) @(negedge clk);
        count_unknown("three cycles into reset");

        en    = enable;
        range = enable;
        sel   = 3'd5;
        trim  = 6'd17;
        @(negedge clk);
        #(100);
        rst_n = 1'b1;
        #(100);
        count_unknown("just after rst_n rose");
        for (int edges = 1; edges <= after; edges++) begin
            @(negedge clk);
            count_unknown($sformatf("at edge %0d after reset, en %b", edges, enable));
        end
    endtask

    initial begin
        rst_n = 1'bx;
        en    = 1'bx;
        range = 1'bx;
        sel   = 3'bx;
        trim  = 6'bx;

        reset_at_power_up(12);
        reset_from_unknown(1'b0, 4);
        reset_from_unknown(1'b1, 12);

        $display("reset checks: %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
