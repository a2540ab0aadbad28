// Reset test
`timescale 1ns / 1ps

module reset_tb #(
    parameter int SEARCH_RESETS = 60,
    parameter int RECEIVE_RESETS = 20
);

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    int          search_resets = 0;
    int          receive_resets = 0;
    int          searches = 0;
    int          profiles = 0;
    int unsigned seed = 32'h71d0_3a95;

    always #(PERIOD / 2) clk = ~clk;

    search_harness #(.PERIOD(PERIOD)) harness (.clk(clk), .rst_n(rst_n));

    // fixed-seed draws
    function automatic int unsigned draw();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (real'(draw()) / 4294967296.0);
    endfunction

    // new resonance for the next search
    task automatic shuffle();
        real peak;
        real width;
        peak = uniform(-2.0, 17.0);
        width = uniform(1.0, 6.0);
        for (int k = 0; k < 16; k++)
            harness.set_level(k, 0.25 + 0.30 / (1.0 + ((k - peak) / width) ** 2) + uniform(-2.0e-3, 2.0e-3));
        harness.reference(profiles, uniform(2.0e-3, 4.0e-3), uniform(-2.1e-3, 2.1e-3));
        profiles++;
    endtask

    // Assert rst_n inside the next clock, at least 0.1 ns clear of either clock edge and of the
    // checks a quarter clock after each edge, so that the reset never races them.
    task automatic strike();
        int unsigned point;
        point = 100 + draw() % 4801 + 5000 * (draw() % 4);
        @(posedge clk);
        #(point / 1000.0) rst_n = 1'b0;
        if (harness.index < 65)
            search_resets++;
        else
            receive_resets++;
    endtask

    // hold the reset, then release it mid-clock
    task automatic release_reset();
        shuffle();
        repeat (1 + draw() % 4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // search to done and a little past
    task automatic finish();
        repeat (65 + 2) @(posedge clk);
        searches++;
    endtask

    initial begin
        // power-up reset
        #1 rst_n = 1'b0;
        release_reset();

        // reset during the search, and now and then from receive mode
        for (int n = 0; n < SEARCH_RESETS; n++) begin
            repeat (draw() % 65) @(posedge clk);
            strike();
            release_reset();
            if (n % 3 == 2) begin
                finish();
                repeat (draw() % 20) @(posedge clk);
                strike();
                release_reset();
            end
        end

        // reset in receive mode
        for (int n = 0; n < RECEIVE_RESETS; n++) begin
            finish();
            repeat (draw() % 20) @(posedge clk);
            strike();
            release_reset();
        end
        finish();

        $display("reset_tb search_resets %0d receive_resets %0d searches %0d clocks %0d unknown_outputs %0d",
                 search_resets, receive_resets, searches, harness.clocks, harness.failures + harness.unknowns);
        $finish;
    end

endmodule
