`timescale 1ns/1ps
// euplo_cal: calibration SAR

// cmp is sampled without a synchroniser: the comparator has decided 4 us before each edge of the
// 20 us bit period. en low clears the machine at once, clock or no clock, so the input and the
// output return to the photodiode and the pin even when the clock has stopped; en's rise is taken
// through one synchronising flop, which alone can see the clear's release near an edge.
module euplo_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] d,
    output logic       cal,
    output logic       cmp_en,
    output logic       done
);

    localparam logic [5:0] MID = 6'd32;

    typedef enum logic [1:0] {
        S_IDLE   = 2'd0,   // waiting for en_s
        S_SETTLE = 2'd1,   // E2 entered it; E3 leaves it
        S_SEARCH = 2'd2,   // E4 to E9: one bit an edge
        S_DONE   = 2'd3    // code frozen until en falls
    } state_t;

    state_t     state;
    logic       en_s;      // en after its synchronising flop
    logic [5:0] trial;     // one-hot: the bit under trial

    // clear from either pin
    logic clear_n;
    assign clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_s   <= 1'b0;
            state  <= S_IDLE;
            trial  <= 6'b000000;
            d      <= MID;
            cal    <= 1'b0;
            cmp_en <= 1'b0;
            done   <= 1'b0;
        end else begin
            en_s <= 1'b1;
            if (en_s) begin
                case (state)
                    S_IDLE: begin                         // E2
                        state  <= S_SETTLE;
                        trial  <= 6'b100000;
                        d      <= MID;
                        cal    <= 1'b1;
                        cmp_en <= 1'b1;
                        done   <= 1'b0;
                    end
                    S_SETTLE: begin                       // E3
                        state <= S_SEARCH;
                    end
                    S_SEARCH: begin                       // E4 to E9
                        d     <= (cmp ? d : (d & ~trial)) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin               // E9: bit 0 decided
                            state  <= S_DONE;
                            cal    <= 1'b0;
                            cmp_en <= 1'b0;
                            done   <= 1'b1;
                        end
                    end
                    default: begin                        // S_DONE: hold until en falls
                        state <= S_DONE;
                    end
                endcase
            end
        end
    end

endmodule
