// Search harness
`timescale 1ns / 1ps

module search_harness #(
    parameter real PERIOD = 20.0,
    parameter int  REPORT_CAP = 40
) (
    input logic clk,
    input logic rst_n
);

    localparam int  SEARCH_CLOCKS = 65;
    localparam real RESET_LEVEL = 0.1;

    logic [3:0] code;
    logic       sense_en;
    logic       det_rst;
    logic       hold;
    logic       strobe;
    logic       done;
    logic       beat = 1'b0;

    cal_search dut (.*);

    // profile and threshold
    real level [16];
    real threshold = 3.0e-3;
    real held = RESET_LEVEL;
    int  profile = 0;

    // reference search
    logic       keep [16];
    logic [3:0] best;

    // counts
    int failures = 0;
    int unknowns = 0;
    int clocks = 0;
    int searches = 0;
    int reported = 0;

    // position in the sequence
    int  index = -1;
    bit  armed = 1'b0;
    real preset_time = 0.0;

    function automatic real detector();
        if (det_rst === 1'b1)
            return RESET_LEVEL;
        return level[code];
    endfunction

    // Sample the detector in the middle of each clock, once the clock edge has passed, so that
    // a level never reaches C_hold through a code or det_rst change on the same edge.
    always @(negedge clk)
        if (hold === 1'b1)
            held <= detector();

    // latch beat on strobe
    always @(posedge strobe)
        beat <= (detector() - held > threshold);

    // load a profile
    task automatic set_level(input int k, input real value);
        level[k] = value;
    endtask

    // run the reference search
    task automatic reference(input int number, input real e0, input real offset);
        real top;
        profile = number;
        threshold = e0 + offset;

        // Keep code 0, then each code that beats the kept level by more than the threshold.
        top = level[0];
        best = 4'd0;
        keep[0] = 1'b1;
        for (int k = 1; k < 16; k++) begin
            keep[k] = (level[k] - top > e0 + offset);
            if (keep[k]) begin
                top = level[k];
                best = 4'(k);
            end
        end
    endtask

    function automatic void note(input string text);
        if (reported < REPORT_CAP && index < 0)
            $display("FAIL profile %0d, before the preset clock: %s", profile, text);
        else if (reported < REPORT_CAP)
            $display("FAIL profile %0d, clock %0d: %s", profile, index, text);
        reported++;
    endfunction

    function automatic void compare_code(input logic [3:0] expected);
        if ($isunknown(code)) begin
            unknowns++;
            note($sformatf("code is unknown (%b), expected %0d", code, expected));
        end else if (code != expected) begin
            failures++;
            note($sformatf("code is %0d, expected %0d", code, expected));
        end
    endfunction

    function automatic void compare_bit(input string name, input logic value, input logic expected);
        if ($isunknown(value)) begin
            unknowns++;
            note($sformatf("%s is unknown (%b), expected %b", name, value, expected));
        end else if (value != expected) begin
            failures++;
            note($sformatf("%s is %b, expected %b", name, value, expected));
        end
    endfunction

    function automatic void compare_all(input logic [3:0] expected_code, input logic expected_sense, input logic expected_reset,
                                        input logic expected_hold, input logic expected_strobe, input logic expected_done);
        compare_code(expected_code);
        compare_bit("sense_en", sense_en, expected_sense);
        compare_bit("det_rst", det_rst, expected_reset);
        compare_bit("hold", hold, expected_hold);
        compare_bit("strobe", strobe, expected_strobe);
        compare_bit("done", done, expected_done);
    endfunction

    // arm at the first reset
    always @(negedge rst_n)
        armed = 1'b1;

    // count clocks of the sequence
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            index <= -1;
        else
            index <= index + 1;

    // mark the preset clock
    always @(posedge clk)
        if (rst_n === 1'b1 && index == -1)
            preset_time = $realtime;

    // check the reset values once the reset has acted
    always @(negedge rst_n) begin
        #0.1;
        if (rst_n !== 1'b1)
            compare_all(4'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    end

    // check each half clock of the sequence
    // The code's det_rst rises on the falling edge, so every clock is read in both halves.
    logic last_reset = 1'b0;
    logic last_hold = 1'b0;

    task automatic check_half(input bit second);
        if (index < 0) begin
            compare_all(4'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        end else if (index == 0) begin
            compare_all(4'd0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
        end else if (index < SEARCH_CLOCKS) begin : search_clock
            int k;
            int step;
            k = (index - 1) / 4;
            step = (index - 1) % 4;
            compare_all(4'(k), 1'b1, step == 0 && second, step == 3 && keep[k], step == 2, 1'b0);

            // flag hold beside det_rst
            if (hold === 1'b1 && det_rst === 1'b1) begin
                failures++;
                note("hold and det_rst high together");
            end
            if (index > 1 && ((hold === 1'b1 && last_reset === 1'b1) || (det_rst === 1'b1 && last_hold === 1'b1))) begin
                failures++;
                note("hold and det_rst high within half a clock of each other");
            end
        end else begin
            compare_all(best, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
        end
        last_reset = det_rst;
        last_hold = hold;
    endtask

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (armed) begin
            clocks++;
            check_half(1'b0);
        end
        #(PERIOD / 2);
        if (armed)
            check_half(1'b1);
    end

    // time the search
    always @(posedge done) begin
        if (armed && rst_n === 1'b1) begin
            real elapsed;
            elapsed = $realtime - preset_time;
            searches++;
            if (elapsed < SEARCH_CLOCKS * PERIOD - 0.001 || elapsed > SEARCH_CLOCKS * PERIOD + 0.001) begin
                failures++;
                note($sformatf("done rose %.3f ns after the preset clock began, expected %.3f ns", elapsed, SEARCH_CLOCKS * PERIOD));
            end
        end
    end

endmodule
