//------------------------------------------------------------------------------
// gain_ctl.sv          zero-crossing gain update of the chain
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_ctl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       ZC,
    input  logic       PRE20,
    input  logic [2:0] G,
    output logic       PRE20A,
    output logic [2:0] GA
);

    localparam int unsigned TIMEOUT = 1999;    // 20.0 ms at 100 kHz

    logic [1:0]  reset_sync;
    logic        reset_release;
    logic        reset_n;
    logic [3:0]  request_meta;
    logic [3:0]  request_sync;
    logic [3:0]  request_last;
    logic [3:0]  request;
    logic        zc_meta;
    logic        zc_sync;
    logic        zc_last;
    logic        armed;
    logic [10:0] timer;
    logic [3:0]  applied;

    logic        take;
    logic        pending;
    logic        crossing;
    logic        timeout;
    logic        apply;

    // ---- reset synchroniser -------------------------------------------------
    // Two rising-edge stages, then a falling-edge stage, so the reset of every
    // other register ends half a period away from the rising edges that clock
    // them, and none can take data on the edge that ends its reset. RST_N
    // itself asserts the reset at once, with or without a clock.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) reset_release <= 1'b0;
        else        reset_release <= reset_sync[1];

    assign reset_n = reset_release & RST_N;

    // ---- request synchroniser -----------------------------------------------
    // request_sync resets to 1111 and its neighbours to 0000, so two reset
    // values never compare equal and the first word taken is a sample of the
    // pins. Only the reset code can be taken from a single sample, and it
    // applies nothing.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            request_meta <= 4'b0000;
            request_sync <= 4'b1111;
            request_last <= 4'b0000;
        end else begin
            request_meta <= {PRE20, G};
            request_sync <= request_meta;
            request_last <= request_sync;
        end

    assign take = (request_sync == request_last);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)  request <= 4'b0000;
        else if (take) request <= request_sync;

    // ---- crossing detector --------------------------------------------------
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            zc_meta <= 1'b0;
            zc_sync <= 1'b0;
            zc_last <= 1'b0;
        end else begin
            zc_meta <= ZC;
            zc_sync <= zc_meta;
            zc_last <= zc_sync;
        end

    assign crossing = (zc_sync != zc_last);

    // ---- update -------------------------------------------------------------
    assign pending = (request != applied);
    assign timeout = (timer == TIMEOUT[10:0]);
    assign apply   = pending && (!armed || crossing || timeout);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            timer <= '0;
        else if (pending && !apply)
            timer <= timer + 11'd1;
        else
            timer <= '0;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)   applied <= 4'b0000;
        else if (apply) applied <= request;

    // A first word equal to the applied code arms at once, because nothing
    // becomes pending to arm it on the next clock.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            armed <= 1'b0;
        else if (apply || (take && request_sync == applied))
            armed <= 1'b1;

    assign PRE20A = applied[3];
    assign GA     = applied[2:0];

endmodule
