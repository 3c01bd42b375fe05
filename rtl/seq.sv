`timescale 1ps / 1ps
`default_nettype none

module seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic [3:0] NB,
    input  logic [3:0] NO,
    output logic       EN_BIAS,
    output logic       EN_OUT,
    output logic       READY
);

    logic [1:0] sync;
    logic       out_on;
    logic       ready_on;
    logic [3:0] count;
    logic [4:0] elapsed;

    // cycles since the last step, including the coming edge
    assign elapsed = {1'b0, count} + 5'd1;

    // each output is gated by the one before it, so the order holds from any state
    assign EN_BIAS = sync[1];
    assign EN_OUT  = sync[1] & out_on;
    assign READY   = sync[1] & out_on & ready_on;

    // a count of 0 acts as 1, so the step follows at the next edge
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            sync     <= 2'b00;
            out_on   <= 1'b0;
            ready_on <= 1'b0;
            count    <= 4'd0;
        end else begin
            sync <= {sync[0], 1'b1};

            // only the synchroniser sees PD's release with a 1 at its input,
            // because every other flop loads 0 while EN_BIAS is low
            if (!sync[1]) begin
                out_on   <= 1'b0;
                ready_on <= 1'b0;
                count    <= 4'd0;
            end else if (!out_on) begin
                ready_on <= 1'b0;
                if (elapsed >= {1'b0, NB}) begin
                    out_on <= 1'b1;
                    count  <= 4'd0;
                end else begin
                    count <= elapsed[3:0];
                end
            end else if (!ready_on) begin
                if (elapsed >= {1'b0, NO})
                    ready_on <= 1'b1;
                else
                    count <= elapsed[3:0];
            end
        end
    end

endmodule

`default_nettype wire
