// Enable, ramp and range sequencer of the abitx amplifier, on the microcontroller's clock.
`timescale 1ns / 1ps

module pa_ctrl #(
    parameter int RANGE_SETUP = 1,  // clocks from loading range_hi to raising en
    parameter int RAMP_DOWN = 600   // clocks from lowering ramp to lowering en
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,
    input  logic range_req,
    output logic en,
    output logic range_hi,
    output logic ramp
);

    // SYNCHRONISERS
    logic [1:0] en_sync;
    logic [1:0] range_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync    <= 2'b00;
            range_sync <= 2'b00;
        end else begin
            en_sync    <= {en_sync[0], en_req};
            range_sync <= {range_sync[0], range_req};
        end
    end

    wire en_seen    = en_sync[1];
    wire range_seen = range_sync[1];

    // SEQUENCE
    // Range is loaded one cycle after en_req is first seen, so that a range request made
    // in the same cycle has passed its own synchroniser even when it lost a cycle there.
    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        LOAD,
        ON,
        DOWN
    } state_t;

    state_t state;

    // The load counts its own clocks, so that RANGE_SETUP sets the wait in LOAD alone.
    logic [$clog2(RANGE_SETUP + 1) - 1:0] setup_count;
    wire setup_done = setup_count == RANGE_SETUP - 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) setup_count <= '0;
        else if (state == LOAD && !setup_done) setup_count <= setup_count + 1'b1;
        else setup_count <= '0;
    end

    // RAMP-DOWN COUNT
    localparam int DOWN_BITS = $clog2(RAMP_DOWN + 1);

    logic [DOWN_BITS - 1:0] down_count;
    wire down_done = down_count == 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) down_count <= '0;
        else if (state == ON) down_count <= DOWN_BITS'(RAMP_DOWN);
        else if (state == DOWN) down_count <= down_count - 1'b1;
    end

    // The amplifier must run until the ramp is down, so a request that drops or returns
    // in DOWN is left to the full count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            en       <= 1'b0;
            range_hi <= 1'b0;
            ramp     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    en <= 1'b0;
                    if (en_seen) state <= WAIT;
                end
                WAIT: begin
                    if (en_seen) begin
                        range_hi <= range_seen;
                        state    <= LOAD;
                    end else begin
                        state <= IDLE;
                    end
                end
                LOAD: begin
                    if (!en_seen) begin
                        state <= IDLE;
                    end else if (setup_done) begin
                        en    <= 1'b1;
                        ramp  <= 1'b1;
                        state <= ON;
                    end
                end
                ON: begin
                    if (!en_seen) begin
                        ramp  <= 1'b0;
                        state <= DOWN;
                    end
                end
                DOWN: begin
                    if (down_done) begin
                        en    <= 1'b0;
                        state <= IDLE;
                    end
                end
                default: begin
                    en    <= 1'b0;
                    ramp  <= 1'b0;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
