// Reset test of pa_ctrl, with unknown and random requests up to the release of reset.
`timescale 1ns / 1ps

module logic_reset;

    localparam int TRIALS = 24;
    localparam int CYCLES_AFTER = 12;   // checked cycles after each release

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'bx;
    logic en_req = 1'bx;
    logic range_req = 1'bx;
    logic en;
    logic range_hi;
    logic ramp;

    integer seed = 11;
    integer unknown_outputs = 0;
    integer checked = 0;

    pa_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en_req   (en_req),
        .range_req(range_req),
        .en       (en),
        .range_hi (range_hi),
        .ramp     (ramp)
    );

    always #10 if (clock_on) clk = ~clk;

    // OUTPUT CHECK
    task automatic count_unknown();
        if (en !== 1'b0 && en !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (range_hi !== 1'b0 && range_hi !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (ramp !== 1'b0 && ramp !== 1'b1) unknown_outputs = unknown_outputs + 1;
        checked = checked + 3;
    endtask

    // REQUEST LEVELS
    function automatic logic any_level();
        case ({$random(seed)} % 3)
            0: any_level = 1'b0;
            1: any_level = 1'b1;
            default: any_level = 1'bx;
        endcase
    endfunction

    function automatic logic known_level();
        known_level = {$random(seed)} % 2;
    endfunction

    function automatic integer delay_ns(input integer low, input integer high);
        delay_ns = low + {$random(seed)} % (high - low + 1);
    endfunction

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin

            // BEFORE RESET
            // The first trial starts from power-up with rst_n unknown and no clock. Later
            // ones leave reset released while the requests go unknown, which spoils the
            // state.
            repeat (8) begin
                #(delay_ns(5, 40));
                en_req = any_level();
                range_req = any_level();
            end

            // RESET HELD
            // Every other trial stops the clock first, because the reset must also work
            // without one.
            clock_on = trial % 2;
            #(delay_ns(1, 19));
            rst_n = 1'b0;
            #1;
            count_unknown();
            repeat (delay_ns(2, 4)) begin
                #(delay_ns(5, 25));
                en_req = any_level();
                range_req = any_level();
                count_unknown();
            end

            // RELEASE
            // The requests are known from here on, so that any unknown output is the reset's.
            if (clock_on) @(negedge clk);
            en_req = known_level();
            range_req = known_level();
            #(delay_ns(1, 8));
            rst_n = 1'b1;
            #1;
            count_unknown();
            if (!clock_on) begin
                #(delay_ns(5, 25));
                count_unknown();
                clock_on = 1'b1;
            end

            // AFTER RELEASE
            for (int cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
                @(posedge clk);
                #1;
                count_unknown();
                #(delay_ns(1, 8));
                if ({$random(seed)} % 4 == 0) en_req = ~en_req;
                if ({$random(seed)} % 4 == 0) range_req = ~range_req;
            end
        end

        $display("checked %0d output bits after reset", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
