// ----------------------------------------------------------------------------
// telvane_ctrl.sv : enable, select and trim registers
// ----------------------------------------------------------------------------
module telvane_ctrl #(
    parameter int         LEAD_CYCLES = 4,
    parameter logic [5:0] MID_CODE    = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] sel,
    input  logic [5:0] trim,
    output logic       buf_en,
    output logic       mux_en,
    output logic [2:0] mux_sel,
    output logic [5:0] trim_code
);

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        LEAD = 2'd1,
        ON   = 2'd2,
        GAP  = 2'd3
    } state_t;

    state_t     state;
    logic [2:0] count;
    logic       en_q;
    logic [2:0] sel_q;

    // ------------------------------------------------------------------------
    // Input registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q      <= 1'b0;
            sel_q     <= 3'd0;
            trim_code <= MID_CODE;
        end else begin
            en_q      <= en;
            sel_q     <= sel;
            trim_code <= trim;
        end
    end

    // ------------------------------------------------------------------------
    // Enable and select sequence
    // ------------------------------------------------------------------------
    // mux_sel is loaded only on an edge with mux_en low before and after it,
    // because the static decoder would close two channels for a gate delay
    // if a select bit moved together with mux_en.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= 3'd0;
            buf_en  <= 1'b0;
            mux_en  <= 1'b0;
            mux_sel <= 3'd0;
        end else if (!en_q) begin
            state   <= OFF;
            count   <= 3'd0;
            buf_en  <= 1'b0;
            mux_en  <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state  <= LEAD;
                    count  <= 3'd1;
                    buf_en <= 1'b1;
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
            endcase
        end
    end

endmodule
