// ----------------------------------------------------------------------------
// telvane_ctrl.sv : enable, range, select and trim registers
// ----------------------------------------------------------------------------
module telvane_ctrl #(
    parameter int         LEAD_CYCLES = 4,
    parameter logic [5:0] MID_CODE    = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       range,
    input  logic [2:0] sel,
    input  logic [5:0] trim,
    output logic       buf_en,
    output logic       mux_en,
    output logic [2:0] mux_sel,
    output logic       sup_vdd,
    output logic       sup_18,
    output logic [5:0] trim_code
);

    // states
    localparam logic [2:0] OFF   = 3'd0;
    localparam logic [2:0] LEAD  = 3'd1;
    localparam logic [2:0] ON    = 3'd2;
    localparam logic [2:0] GAP   = 3'd3;
    localparam logic [2:0] BREAK = 3'd4;

    // supply switch register: one code a rail, anything else leaves both open
    localparam logic [1:0] OPEN     = 2'b00;
    localparam logic [1:0] RAIL_VDD = 2'b01;
    localparam logic [1:0] RAIL_18  = 2'b10;

    logic [2:0] state;
    logic [2:0] count;
    logic       en_q;
    logic       range_q;
    logic [2:0] sel_q;
    logic [1:0] supply;
    logic [1:0] wanted;

    assign wanted  = range_q ? RAIL_18 : RAIL_VDD;

    // Both drives are decoded from the one register, so no state of it
    // closes the two switches together.
    assign sup_vdd = supply == RAIL_VDD;
    assign sup_18  = supply == RAIL_18;

    // ------------------------------------------------------------------------
    // Input registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q      <= 1'b0;
            range_q   <= 1'b0;
            sel_q     <= 3'd0;
            trim_code <= MID_CODE;
        end else begin
            en_q      <= en;
            range_q   <= range;
            sel_q     <= sel;
            trim_code <= trim;
        end
    end

    // ------------------------------------------------------------------------
    // Enable, range and select sequence
    // ------------------------------------------------------------------------
    // mux_sel is loaded only on an edge with mux_en low before and after it,
    // because the static decoder would close two channels for a gate delay
    // if a select bit moved together with mux_en. A change of range opens
    // the closed supply switch one edge before the other one closes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= 3'd0;
            buf_en  <= 1'b0;
            mux_en  <= 1'b0;
            mux_sel <= 3'd0;
            supply  <= OPEN;
        end else if (!en_q) begin
            state   <= OFF;
            count   <= 3'd0;
            buf_en  <= 1'b0;
            mux_en  <= 1'b0;
        end else if (state != OFF && state != BREAK && supply != wanted) begin
            state   <= BREAK;
            buf_en  <= 1'b0;
            mux_en  <= 1'b0;
            supply  <= OPEN;
        end else begin
            case (state)
                OFF: begin
                    if (supply == wanted || supply == OPEN) begin
                        state  <= LEAD;
                        count  <= 3'd1;
                        buf_en <= 1'b1;
                        supply <= wanted;
                    end else begin
                        state  <= BREAK;
                        supply <= OPEN;
                    end
                end

                BREAK: begin
                    if (supply != OPEN) begin
                        supply <= OPEN;
                    end else begin
                        state  <= LEAD;
                        count  <= 3'd1;
                        buf_en <= 1'b1;
                        supply <= wanted;
                    end
                end

                LEAD: begin
                    if (count == 3'(LEAD_CYCLES)) begin
                        state  <= ON;
                        mux_en <= 1'b1;
                    end else begin
                        if (count == 3'(LEAD_CYCLES / 2))
                            mux_sel <= sel_q;
                        count <= count + 3'd1;
                    end
                end

                ON: begin
                    if (sel_q != mux_sel) begin
                        state  <= GAP;
                        count  <= 3'd1;
                        mux_en <= 1'b0;
                    end
                end

                GAP: begin
                    if (count == 3'd1) begin
                        mux_sel <= sel_q;
                        count   <= 3'd2;
                    end else begin
                        state  <= ON;
                        mux_en <= 1'b1;
                    end
                end

                default: begin
                    state  <= BREAK;
                    buf_en <= 1'b0;
                    mux_en <= 1'b0;
                    supply <= OPEN;
                end
            endcase
        end
    end

endmodule
