// Calibration search
`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       beat,
    output logic [3:0] code,
    output logic       sense_en,
    output logic       det_rst,
    output logic       hold,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, PRESET, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [1:0] phase;
    logic [3:0] trial;
    logic [3:0] best;
    logic       preset_reset;
    logic       settle;
    logic       settle_late;

    // The code's own reset waits for the falling edge, half a clock after hold falls, so that
    // the reset switch never meets a hold switch that is still closing.
    assign det_rst = preset_reset | (settle & settle_late);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            settle_late <= 1'b0;
        else
            settle_late <= settle;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= 2'd0;
            trial        <= 4'd0;
            best         <= 4'd0;
            code         <= 4'd0;
            sense_en     <= 1'b0;
            preset_reset <= 1'b0;
            settle       <= 1'b0;
            hold         <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                // preset both capacitors for one clock
                IDLE: begin
                    state        <= PRESET;
                    sense_en     <= 1'b1;
                    preset_reset <= 1'b1;
                    hold         <= 1'b1;
                end

                // start code 0
                PRESET: begin
                    state        <= SEARCH;
                    phase        <= 2'd0;
                    trial        <= 4'd0;
                    code         <= 4'd0;
                    preset_reset <= 1'b0;
                    hold         <= 1'b0;
                    settle       <= 1'b1;
                end

                // four clocks a code
                SEARCH: begin
                    case (phase)
                        2'd0: begin
                            settle <= 1'b0;
                            phase  <= 2'd1;
                        end
                        2'd1: begin
                            strobe <= 1'b1;
                            phase  <= 2'd2;
                        end
                        2'd2: begin
                            strobe <= 1'b0;
                            phase  <= 2'd3;
                            // Code 0 is always kept, so the held level starts from a tone level.
                            if (trial == 4'd0 || beat) begin
                                hold <= 1'b1;
                                best <= trial;
                            end
                        end
                        default: begin
                            hold  <= 1'b0;
                            phase <= 2'd0;
                            if (trial == 4'd15) begin
                                state    <= FINISHED;
                                code     <= best;
                                sense_en <= 1'b0;
                                done     <= 1'b1;
                            end else begin
                                trial  <= trial + 4'd1;
                                code   <= trial + 4'd1;
                                settle <= 1'b1;
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

endmodule
