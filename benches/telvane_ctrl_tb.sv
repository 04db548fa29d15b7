// ----------------------------------------------------------------------------
// telvane_ctrl_tb.sv : control logic against a cycle model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module telvane_ctrl_tb;

    // ------------------------------------------------------------------------
    // Timing and sequence
    // ------------------------------------------------------------------------
    localparam time        PERIOD        = 1000;
    localparam time        SAMPLE        = 250;
    localparam int         LEAD          = 4;
    localparam int         GAP           = 2;
    localparam logic [5:0] MID_CODE      = 6'd32;
    localparam int         SHOWN         = 10;
    localparam int         RANDOM_CYCLES = 5000;

    // phases of the sequence, for coverage
    localparam int OFF      = 0;
    localparam int LEAD_0   = 1;
    localparam int ON       = LEAD_0 + LEAD;
    localparam int GAP_0    = ON + 1;
    localparam int BREAK    = GAP_0 + GAP;
    localparam int PHASES   = BREAK + 1;
    localparam int SPACINGS = 6;

    // supply switch requests
    localparam logic [1:0] OPEN     = 2'b00;
    localparam logic [1:0] RAIL_VDD = 2'b01;
    localparam logic [1:0] RAIL_18  = 2'b10;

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
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;
    int checked  = 0;
    int cycle    = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("failure %0d, cycle %0d, %0d ns: %s", failures, cycle, $time, what);
    endtask

    task automatic expect_value(input string name, input logic [5:0] got, input logic [5:0] want);
        if (got !== want)
            fail($sformatf("%s is %0d, model has %0d", name, got, want));
    endtask

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Written from the intended sequence: buf_en rises on the edge after the
    // registered en is seen high, mux_sel loads LEAD/2 edges and mux_en rises
    // LEAD edges after that, and a registered sel unlike mux_sel opens a gap
    // of GAP cycles with the load on its middle edge. The switch of the
    // registered range closes with buf_en; a switch of the other rail left
    // closed opens first, with buf_en and mux_en low, and the new one closes
    // one edge later.
    logic       model_en;
    logic       model_range_in;
    logic [2:0] model_sel_in;
    logic [5:0] model_trim;
    logic       model_buf    = 1'b0;
    logic       model_mux    = 1'b0;
    logic [2:0] model_mux_sel;
    logic [1:0] model_supply = OPEN;
    bit         in_break     = 1'b0;
    int         edge_count   = 0;
    int         buf_edge     = 0;
    int         gap_edge     = -1;

    task automatic model_reset();
        model_en       = 1'b0;
        model_range_in = 1'b0;
        model_sel_in   = 3'd0;
        model_trim     = MID_CODE;
        model_buf      = 1'b0;
        model_mux      = 1'b0;
        model_mux_sel  = 3'd0;
        model_supply   = OPEN;
        in_break       = 1'b0;
        gap_edge       = -1;
    endtask

    function automatic int model_phase();
        if (in_break)
            return BREAK;
        if (!model_buf)
            return OFF;
        if (gap_edge >= 0)
            return GAP_0 + (edge_count - gap_edge);
        if (!model_mux)
            return LEAD_0 + (edge_count - buf_edge);
        return ON;
    endfunction

    task automatic close_wanted();
        model_supply = model_range_in ? RAIL_18 : RAIL_VDD;
        model_buf    = 1'b1;
        buf_edge     = edge_count;
        in_break     = 1'b0;
    endtask

    task automatic model_clock();
        logic [1:0] wanted;
        wanted = model_range_in ? RAIL_18 : RAIL_VDD;
        edge_count++;
        if (!model_en) begin
            model_buf = 1'b0;
            model_mux = 1'b0;
            gap_edge  = -1;
            in_break  = 1'b0;
        end else if (in_break) begin
            close_wanted();
        end else if (!model_buf) begin
            if (model_supply == wanted || model_supply == OPEN) begin
                close_wanted();
            end else begin
                model_supply = OPEN;
                in_break     = 1'b1;
            end
        end else if (model_supply != wanted) begin
            model_buf    = 1'b0;
            model_mux    = 1'b0;
            model_supply = OPEN;
            gap_edge     = -1;
            in_break     = 1'b1;
        end else if (gap_edge >= 0) begin
            if (edge_count - gap_edge == GAP / 2)
                model_mux_sel = model_sel_in;
            if (edge_count - gap_edge == GAP) begin
                model_mux = 1'b1;
                gap_edge  = -1;
            end
        end else if (!model_mux) begin
            if (edge_count - buf_edge == LEAD / 2)
                model_mux_sel = model_sel_in;
            if (edge_count - buf_edge == LEAD)
                model_mux = 1'b1;
        end else if (model_sel_in != model_mux_sel) begin
            model_mux = 1'b0;
            gap_edge  = edge_count;
        end

        model_en       = en;
        model_range_in = range;
        model_sel_in   = sel;
        model_trim     = trim;
    endtask

    // ------------------------------------------------------------------------
    // Coverage
    // ------------------------------------------------------------------------
    int sel_change   [PHASES];
    int sel_return   [PHASES];
    int en_drop      [PHASES];
    int en_rise      [PHASES];
    int reset_at     [PHASES];
    int range_change [PHASES];
    int spacing    [SPACINGS + 1];
    int last_sel_change = -100;

    // registered inputs about to change, seen from the model before its edge
    task automatic cover_edge();
        int phase;
        phase = model_phase();
        if (sel !== model_sel_in) begin
            sel_change[phase]++;
            if (sel === model_mux_sel)
                sel_return[phase]++;
            if (cycle - last_sel_change <= SPACINGS)
                spacing[cycle - last_sel_change]++;
            last_sel_change = cycle;
        end
        if (en === 1'b0 && model_en)
            en_drop[phase]++;
        if (en === 1'b1 && !model_en)
            en_rise[phase]++;
        if (range !== model_range_in)
            range_change[phase]++;
    endtask

    function automatic string phase_name(input int phase);
        if (phase == OFF)
            return "off";
        if (phase < ON)
            return $sformatf("lead cycle %0d", phase - LEAD_0 + 1);
        if (phase == ON)
            return "on";
        if (phase == BREAK)
            return "break";
        return $sformatf("gap cycle %0d", phase - GAP_0 + 1);
    endfunction

    task automatic require_bin(input string what, input int hits);
        if (hits == 0)
            fail($sformatf("coverage hole, %s", what));
    endtask

    task automatic report_coverage();
        // en is registered high through a break, so no en rise lands in one
        for (int phase = 0; phase < PHASES; phase++) begin
            $display("coverage %-14s: sel change %5d, en drop %4d, en rise %4d, reset %4d, range change %4d",
                     phase_name(phase), sel_change[phase], en_drop[phase], en_rise[phase],
                     reset_at[phase], range_change[phase]);
            require_bin({"sel change in ", phase_name(phase)}, sel_change[phase]);
            require_bin({"en drop in ", phase_name(phase)}, en_drop[phase]);
            if (phase != BREAK)
                require_bin({"en rise in ", phase_name(phase)}, en_rise[phase]);
            require_bin({"reset in ", phase_name(phase)}, reset_at[phase]);
            require_bin({"range change in ", phase_name(phase)}, range_change[phase]);
        end
        for (int phase = ON; phase < PHASES; phase++) begin
            $display("coverage %-14s: sel back to mux_sel %4d", phase_name(phase), sel_return[phase]);
            require_bin({"sel back to mux_sel in ", phase_name(phase)}, sel_return[phase]);
        end
        for (int gap = 1; gap <= SPACINGS; gap++) begin
            $display("coverage sel changes %0d cycles apart: %0d", gap, spacing[gap]);
            require_bin($sformatf("sel changes %0d cycles apart", gap), spacing[gap]);
        end
    endtask

    // ------------------------------------------------------------------------
    // Model step and reset
    // ------------------------------------------------------------------------
    always @(posedge clk) begin
        cycle++;
        if (rst_n === 1'b1) begin
            cover_edge();
            model_clock();
        end
    end

    always @(negedge rst_n) begin
        reset_at[model_phase()]++;
        model_reset();
    end

    // ------------------------------------------------------------------------
    // Checks on the outputs alone
    // ------------------------------------------------------------------------
    logic       seen_buf;
    logic       seen_mux;
    logic [2:0] seen_sel;
    logic [1:0] seen_supply = OPEN;
    int         lead_age   = -1;
    int         gap_age    = -1;
    bit         reset_seen = 1'b1;

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic check_reset_state(input string when);
        expect_value({"buf_en ", when}, buf_en, 1'b0);
        expect_value({"mux_en ", when}, mux_en, 1'b0);
        expect_value({"mux_sel ", when}, mux_sel, 3'd0);
        expect_value({"sup_vdd ", when}, sup_vdd, 1'b0);
        expect_value({"sup_18 ", when}, sup_18, 1'b0);
        expect_value({"trim_code ", when}, trim_code, MID_CODE);
    endtask

    // Held in reset too: never both switches, never one rail straight to
    // the other, and the buffer enabled only on a closed switch.
    task automatic check_supply();
        logic [1:0] supply;
        supply = {sup_18, sup_vdd};
        if (supply === 2'b11)
            fail("both supply switches closed");
        if ((seen_supply === RAIL_VDD && supply === RAIL_18) ||
            (seen_supply === RAIL_18 && supply === RAIL_VDD))
            fail("supply moved from one rail to the other without an edge with both open");
        if (buf_en === 1'b1 && supply !== RAIL_VDD && supply !== RAIL_18)
            fail("buf_en high with no supply switch closed");
        seen_supply = supply;
    endtask

    task automatic check_sequence();
        bit buf_rose, mux_rose, mux_fell, sel_moved;

        buf_rose  = !seen_buf && buf_en;
        mux_rose  = !seen_mux && mux_en;
        mux_fell  = seen_mux && !mux_en;
        sel_moved = mux_sel !== seen_sel;

        if (lead_age >= 0)
            lead_age++;
        if (gap_age >= 0)
            gap_age++;
        if (buf_rose)
            lead_age = 0;
        if (mux_fell && buf_en)
            gap_age = 0;
        if (!buf_en) begin
            lead_age = -1;
            gap_age  = -1;
        end

        if (mux_en && !buf_en)
            fail("mux_en high with buf_en low");

        if (mux_rose) begin
            if (lead_age >= 0) begin
                if (lead_age != LEAD)
                    fail($sformatf("mux_en rose %0d cycles after buf_en, not %0d", lead_age, LEAD));
                lead_age = -1;
            end else if (gap_age >= 0) begin
                if (gap_age != GAP)
                    fail($sformatf("mux_en gap of length %0d, not %0d", gap_age, GAP));
                gap_age = -1;
            end else begin
                fail("mux_en rose outside a lead or a gap");
            end
        end
        if (lead_age > LEAD) begin
            fail($sformatf("mux_en still low %0d cycles after buf_en", lead_age));
            lead_age = -1;
        end
        if (gap_age > GAP) begin
            fail($sformatf("mux_en still low %0d cycles into a gap", gap_age));
            gap_age = -1;
        end

        // mux_sel may move only with mux_en low on both sides of its edge
        if (sel_moved) begin
            if (seen_mux !== 1'b0 || mux_en !== 1'b0)
                fail("mux_sel moved on an edge with mux_en high before or after it");
            else if (lead_age != LEAD / 2 && gap_age != GAP / 2)
                fail("mux_sel moved away from the middle of a lead or a gap");
        end
    endtask

    always @(posedge clk) begin
        #(SAMPLE);
        checked++;
        expect_value("buf_en", buf_en, model_buf);
        expect_value("mux_en", mux_en, model_mux);
        expect_value("mux_sel", mux_sel, model_mux_sel);
        expect_value("trim_code", trim_code, model_trim);
        expect_value("sup_vdd", sup_vdd, model_supply == RAIL_VDD);
        expect_value("sup_18", sup_18, model_supply == RAIL_18);
        check_supply();

        if (rst_n !== 1'b1) begin
            check_reset_state("in reset");
        end else if (!reset_seen) begin
            check_sequence();
        end else begin
            lead_age   = -1;
            gap_age    = -1;
            reset_seen = 1'b0;
        end
        seen_buf = buf_en;
        seen_mux = mux_en;
        seen_sel = mux_sel;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs move on the falling edge. Reset is asserted at a given time into
    // the low half of the clock and released 100 ns after a falling edge, so
    // neither edge of rst_n meets a rising clock edge.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic reset_pulse(input time offset, input int held);
        #(offset);
        rst_n = 1'b0;
        #(50);
        check_reset_state("after rst_n fell");
        cycles(held + 1);
        #(100);
        rst_n = 1'b1;
    endtask

    localparam int SEL_NEW    = 0;
    localparam int SEL_BACK   = 1;
    localparam int SEL_BURST  = 2;
    localparam int EN_DROP    = 3;
    localparam int EN_PULSE_1 = 4;
    localparam int EN_PULSE_2 = 5;
    localparam int RESET      = 6;
    localparam int TRIM       = 7;
    localparam int RANGE      = 8;
    localparam int RANGE_SEL  = 9;
    localparam int RANGE_BACK = 10;
    localparam int KINDS      = 11;

    // en rises, sel moves after `first` cycles and the second event follows
    // after `second` more, so both land at every phase of the lead and gap
    task automatic scenario(input int first, input int kind, input int second);
        logic [2:0] start;
        logic [2:0] moved;

        start = 3'(first + kind);
        moved = start + 3'd3;

        cycles(1);
        reset_pulse(100, 0);
        cycles(1);
        sel = start;
        trim = 6'(first * 7 + kind);
        cycles(1);
        en = 1'b1;
        cycles(first);
        sel = moved;
        cycles(second);

        case (kind)
            SEL_NEW:    sel = moved + 3'd2;
            SEL_BACK:   sel = start;
            SEL_BURST:  begin
                            sel = moved + 3'd1;
                            cycles(1);
                            sel = moved + 3'd6;
                            cycles(1);
                            sel = moved;
                        end
            EN_DROP:    begin
                            en = 1'b0;
                            cycles(5);
                            en = 1'b1;
                        end
            EN_PULSE_1: begin
                            en = 1'b0;
                            cycles(1);
                            en = 1'b1;
                        end
            EN_PULSE_2: begin
                            en = 1'b0;
                            cycles(2);
                            en = 1'b1;
                        end
            RESET:      reset_pulse(100 + 50 * second, second % 2);
            TRIM:       begin
                            trim = ~trim;
                            cycles(1);
                            trim = trim + 6'd1;
                        end
            RANGE:      range = ~range;
            RANGE_SEL:  begin
                            range = ~range;
                            sel   = moved + 3'd5;
                        end
            RANGE_BACK: begin
                            range = ~range;
                            cycles(second % 3);
                            range = ~range;
                        end
        endcase

        cycles(12);
        en = 1'b0;
        cycles(3);
    endtask

    // $random writes its seed back, and vvp aborts when that seed is an
    // automatic variable, so the seed is a static one.
    integer seed;

    task automatic random_run(input int start_seed, input int count);
        int burst;
        seed  = start_seed;
        burst = 0;

        cycles(1);
        reset_pulse(200, 1);
        for (int step = 0; step < count; step++) begin
            cycles(1);

            if (en)
                en = ($unsigned($random(seed)) % 1000) < 15 ? 1'b0 : 1'b1;
            else
                en = ($unsigned($random(seed)) % 100) < 20;

            if (burst > 0) begin
                sel = sel + 3'(1 + $unsigned($random(seed)) % 7);
                burst--;
            end else if (($unsigned($random(seed)) % 100) < 4) begin
                burst = 1 + $unsigned($random(seed)) % 3;
            end else if (($unsigned($random(seed)) % 100) < 15) begin
                sel = 3'($random(seed));
            end

            if (($unsigned($random(seed)) % 100) < 8)
                trim = 6'($random(seed));

            if (($unsigned($random(seed)) % 100) < 3)
                range = ~range;

            if (($unsigned($random(seed)) % 1000) < 6)
                reset_pulse(50 + $unsigned($random(seed)) % 400, $unsigned($random(seed)) % 3);
        end
        en = 1'b0;
        cycles(3);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        en    = 1'b0;
        range = 1'b0;
        sel   = 3'd0;
        trim  = 6'd0;
        model_reset();
        cycles(2);
        #(100);
        rst_n = 1'b1;

        for (int first = 0; first < 10; first++)
            for (int kind = 0; kind < KINDS; kind++)
                for (int second = 1; second <= 5; second++)
                    scenario(first, kind, second);

        random_run(11, RANDOM_CYCLES);
        random_run(23, RANDOM_CYCLES);
        random_run(37, RANDOM_CYCLES);
        random_run(41, RANDOM_CYCLES);

        report_coverage();
        $display("checked cycles: %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
