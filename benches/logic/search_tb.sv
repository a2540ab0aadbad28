// Search bench
`timescale 1ns / 1ps

module search_tb #(
    parameter int RANDOM_PROFILES = 400
);

    localparam real PERIOD = 20.0;
    localparam int  RECEIVE_CLOCKS = 3;
    localparam real E0 = 3.0e-3;
    localparam real EXACT_STEP = 1.0 / 256.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    real         shape [16];
    int          profiles = 0;
    int unsigned seed = 32'h2c9e_41b7;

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

    // run one search on the shape
    task automatic run(input real e0, input real offset);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        for (int k = 0; k < 16; k++)
            harness.set_level(k, shape[k]);
        harness.reference(profiles, e0, offset);

        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (65 + RECEIVE_CLOCKS) @(posedge clk);
        @(negedge clk);
        profiles++;
    endtask

    task automatic flat(input real value);
        for (int k = 0; k < 16; k++)
            shape[k] = value;
    endtask

    initial begin
        // peak at either end
        for (int k = 0; k < 16; k++)
            shape[k] = 0.55 - 0.01 * k;
        run(E0, 0.0);
        for (int k = 0; k < 16; k++)
            shape[k] = 0.40 + 0.01 * k;
        run(E0, 0.0);

        // flat, with the threshold either side of zero
        flat(0.42);
        run(E0, 0.0);
        run(E0, -2.1e-3);
        run(2.0e-3, -2.5e-3);

        // equal peaks, apart and adjacent
        flat(0.30);
        shape[5] = 0.50;
        shape[10] = 0.50;
        run(E0, 0.0);
        run(2.0e-3, -2.5e-3);
        flat(0.30);
        shape[7] = 0.50;
        shape[8] = 0.50;
        run(E0, 0.0);
        run(2.0e-3, -2.5e-3);

        // close peaks in both orders
        flat(0.30);
        shape[4] = 0.501;
        shape[11] = 0.500;
        run(E0, 0.0);
        shape[4] = 0.500;
        shape[11] = 0.501;
        run(E0, 0.0);
        shape[11] = 0.505;
        run(E0, 0.0);
        shape[4] = 0.505;
        shape[11] = 0.500;
        run(E0, 0.0);

        // Use binary-exact levels here, so that a difference equal to the threshold stays equal.
        for (int k = 0; k < 16; k++)
            shape[k] = 0.25 + EXACT_STEP * k;
        run(EXACT_STEP, 0.0);
        shape[9] = shape[8] + EXACT_STEP + 1.0 / 1048576.0;
        run(EXACT_STEP, 0.0);

        // dip before a late peak
        for (int k = 0; k < 16; k++)
            shape[k] = 0.45 - 0.02 * k + 0.0025 * k * k;
        run(E0, 0.0);

        // random profiles
        for (int n = 0; n < RANDOM_PROFILES; n++) begin
            real e0;
            real offset;
            e0 = uniform(2.0e-3, 4.0e-3);
            offset = uniform(-2.1e-3, 2.1e-3);
            case (n % 3)
                // anywhere in the detector range
                0: for (int k = 0; k < 16; k++)
                        shape[k] = uniform(0.25, 0.60);

                // tank resonance with ripple
                1: begin
                    real peak;
                    real width;
                    peak = uniform(-2.0, 17.0);
                    width = uniform(1.0, 6.0);
                    for (int k = 0; k < 16; k++)
                        shape[k] = 0.25 + 0.30 / (1.0 + ((k - peak) / width) ** 2) + uniform(-2.0e-3, 2.0e-3);
                end

                // millivolt steps near the threshold
                default: begin
                    real base;
                    base = uniform(0.25, 0.55);
                    for (int k = 0; k < 16; k++)
                        shape[k] = base + 1.0e-3 * (draw() % 9);
                end
            endcase
            run(e0, offset);
        end

        $display("search_tb profiles %0d clocks %0d searches %0d failures %0d",
                 profiles, harness.clocks, harness.searches, harness.failures + harness.unknowns);
        $finish;
    end

endmodule
