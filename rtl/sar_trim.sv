// Successive-approximation search for the trim code that nulls the channel's output offset.
`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // high when VOUT is above VCM
    input  logic       ovr,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       cmp_clk,   // comparator strobe
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam logic [5:0] WAIT_LAST = 6'd31;     // 32 cycles after reset
    localparam logic [5:0] SETTLE_LAST = 6'd7;    // 8 cycles for the output to settle

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        STROBE,
        FINISHED
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [5:0] search_code;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            count       <= '0;
            bit_index   <= 3'd5;
            search_code <= RESET_CODE;
            cmp_clk     <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == WAIT_LAST) begin
                        count <= '0;
                        state <= SETTLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        count   <= '0;
                        cmp_clk <= 1'b1;
                        state   <= STROBE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                STROBE: begin
                    cmp_clk <= 1'b0;
                    if (cmp) search_code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        search_code[bit_index-1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state <= SETTLE;
                    end
                end

                default: ;
            endcase
        end
    end

    // OVERRIDE
    // The override select is a static pin, so the mux adds no glitch to the registered code.
    assign code = ovr ? code_in : search_code;

endmodule
