`timescale 1ns / 1ps

// Switch controls of the multiplexed biquad. A frame is five phases (T, T1 to T4) of eight
// ticks; every control is registered, so each changes on a clock edge and never glitches.
module sequencer (
    input  logic [1:0]  in,   // {rst_n, clk}
    output logic [17:0] ctrl
);

    localparam int E1_SHORT = 0;
    localparam int CIN_SUM  = 1;
    localparam int CIN_VCM  = 2;
    localparam int CIN_VIN  = 3;
    localparam int E2_SHORT = 4;
    localparam int E4_SHORT = 5;
    localparam int E3_SHORT = 6;
    localparam int C3A      = 7;
    localparam int SECTION1 = 8;   // SECTION1 + i - 1 for section i
    localparam int CI4_1    = 12;  // CI4_1 + i - 1 for section i
    localparam int HOLD     = 16;
    localparam int E2_COMP  = 17;

    localparam logic [17:0] RESET_STATE = 18'b00_1111_1111_1111_0111;

    logic clk, rst_n;
    assign clk   = in[0];
    assign rst_n = in[1];

    logic [2:0] tick, next_tick;
    logic [2:0] phase, next_phase;
    logic [17:0] next_ctrl;
    logic [1:0] clearing, next_clearing;

    always_comb begin
        next_tick  = tick + 3'd1;
        next_phase = phase;
        if (tick == 3'd7)
            next_phase = (phase == 3'd4) ? 3'd0 : phase + 3'd1;
    end

    function automatic logic [17:0] controls(input logic [2:0] p, input logic [2:0] t);
        logic [17:0] c;
        logic input_phase, early, settle, zeroing;
        input_phase = (p == 3'd0);
        early       = (t == 3'd1) || (t == 3'd2);
        settle      = (t >= 3'd3);
        zeroing     = input_phase && t >= 3'd1 && t <= 3'd3;
        c = '0;

        // C1's short and CIN's vcm plate outlast the auto-zero by a tick, so that every
        // auto-zeroed plate opens while E1 is still in unity gain
        c[E1_SHORT] = input_phase && t >= 3'd1 && t <= 3'd4;
        c[CIN_SUM]  = input_phase && t >= 3'd1;
        c[CIN_VCM]  = input_phase && t >= 3'd1 && t <= 3'd4;
        c[CIN_VIN]  = input_phase && t >= 3'd6;
        c[E2_SHORT] = early;
        c[E4_SHORT] = early;
        c[E3_SHORT] = input_phase && early;
        c[C3A]      = zeroing || (p == 3'd4 && settle);
        for (int i = 1; i <= 4; i++) begin
            c[SECTION1 + i - 1] = (p == 3'(i)) && settle;
            c[CI4_1 + i - 1]    = zeroing || ((p == 3'(i)) && settle);
        end
        c[HOLD]     = (p == 3'd4) && t >= 3'd5;

        // E2's extra compensation, once E2 has settled, until its CD4 plate is frozen
        c[E2_COMP]  = !input_phase && t == 3'd7;
        return c;
    endfunction

    // the two frames after reset run with C1 shorted, each counted down at tick 1 of T
    assign next_clearing = (clearing != 2'd0 && next_phase == 3'd0 && next_tick == 3'd1) ? clearing - 2'd1 : clearing;
    assign next_ctrl = controls(next_phase, next_tick) | (18'(next_clearing != 2'd0) << E1_SHORT);

    // Reset holds tick 1 of T with every array capacitor connected, which clears all stored charge.
    // Releasing every array at once would leave each memory a charge unlike that of its own phase
    // end, so each is cleared again at its own phase end while E1 stays in unity gain. CD4_i keeps
    // E2's first difference against CD2_i, so it is clear only in the second such frame.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick     <= 3'd1;
            phase    <= 3'd0;
            ctrl     <= RESET_STATE;
            clearing <= 2'd2;
        end else begin
            tick     <= next_tick;
            phase    <= next_phase;
            ctrl     <= next_ctrl;
            clearing <= next_clearing;
        end
    end

endmodule
