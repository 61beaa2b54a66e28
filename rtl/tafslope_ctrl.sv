// tafslope conversion control

// K takes the pedestal (16 LSB) and the constant delays out of the code, so
// that a dark input codes a few LSB above 0 at every corner. The copy's 5/6
// gain then keeps 4 Iref below 255 under mismatch.
module tafslope_ctrl #(
    parameter int K = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       trip,
    output logic       init,
    output logic       samp,
    output logic       msb,
    output logic       arm,
    output logic       clrb,
    output logic [7:0] code,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, SAMPLE, RAMP, STAGE, FINISH} state_t;

    state_t            state;
    logic        [1:0] start_sync;
    logic        [1:0] pd_sync;
    logic              trip_sync;
    logic        [2:0] count;
    logic        [2:0] stage;
    logic signed [10:0] sum;

    // Synchronise START and PD
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            pd_sync    <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            pd_sync    <= {pd_sync[0], pd};
        end
    end

    // First flop of the trip synchroniser; the state machine is the second
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trip_sync <= 1'b0;
        else        trip_sync <= trip;
    end

    // Stage weight with its alternating sign
    logic signed [10:0] weight;
    always_comb begin
        weight = 11'sd32 >>> stage;
        if (!stage[0]) weight = -weight;
    end

    // Stage count c = edges before the trip; a stage with no trip by the sixth edge counts 5
    logic               stage_end;
    logic signed [10:0] stage_count;
    always_comb begin
        stage_end   = (trip_sync && count != 3'd0) || count == 3'd5;
        stage_count = trip_sync && count != 3'd0 ? $signed({8'd0, count}) - 11'sd1 : 11'sd5;
    end

    // Clamp the sum to the code range
    logic [7:0] clamped;
    always_comb begin
        if (sum < 0)         clamped = 8'd0;
        else if (sum > 255)  clamped = 8'd255;
        else                 clamped = sum[7:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            init  <= 1'b1;
            samp  <= 1'b0;
            msb   <= 1'b0;
            arm   <= 1'b0;
            clrb  <= 1'b0;
            count <= 3'd0;
            stage <= 3'd0;
            sum   <= 11'sd0;
            code  <= 8'd0;
            done  <= 1'b0;
        end else if (pd_sync[1]) begin
            // Abort any conversion; the drivers already hold the analog state
            state <= IDLE;
            init  <= 1'b1;
            samp  <= 1'b0;
            msb   <= 1'b0;
            arm   <= 1'b0;
            clrb  <= 1'b0;
        end else begin
            msb  <= 1'b0;
            clrb <= 1'b0;
            case (state)
                IDLE: if (start_sync[1]) begin
                    state <= SAMPLE;
                    init  <= 1'b0;
                    samp  <= 1'b1;
                    done  <= 1'b0;
                end

                SAMPLE: begin
                    state <= RAMP;
                    samp  <= 1'b0;
                    msb   <= 1'b1;
                    count <= 3'd0;
                end

                // Count edges until the MSB trip, or time out at the fifth
                RAMP: if (trip_sync) begin
                    state <= STAGE;
                    sum   <= 11'sd64 * $signed({8'd0, count}) - 11'sd1 - 11'(K);
                    arm   <= 1'b1;
                    clrb  <= 1'b1;
                    count <= 3'd0;
                    stage <= 3'd0;
                end else if (count == 3'd5) begin
                    state <= IDLE;
                    init  <= 1'b1;
                    code  <= 8'd255;
                    done  <= 1'b1;
                end else begin
                    count <= count + 3'd1;
                end

                // Count edges from the arm edge to trip b; the first edge still sees the old trip
                STAGE: if (stage_end) begin
                    sum   <= sum + weight * (stage_count - 11'sd1);
                    count <= 3'd0;
                    if (stage == 3'd5) begin
                        state <= FINISH;
                        arm   <= 1'b0;
                        init  <= 1'b1;
                    end else begin
                        stage <= stage + 3'd1;
                        clrb  <= 1'b1;
                    end
                end else begin
                    count <= count + 3'd1;
                end

                FINISH: begin
                    state <= IDLE;
                    code  <= clamped;
                    done  <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
