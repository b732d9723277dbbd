`timescale 1ns / 1ps

module sequencer_bench;

    localparam int C1_RST  = 0;
    localparam int CIN_SUM = 1;
    localparam int CIN_VCM = 2;
    localparam int CIN_VIN = 3;
    localparam int E2_RST  = 4;
    localparam int E4_RST  = 5;
    localparam int E3_RST  = 6;
    localparam int C3A     = 7;
    localparam int S1      = 8;
    localparam int CI4_1   = 12;
    localparam int HOLD    = 16;
    localparam int E2_COMP = 17;

    localparam int SHOWN = 40;

    // every array and reset closed, C1 shorted, CIN's input plate on vcm
    localparam logic [17:0] RESET_WORD = 18'b00_1111_1111_1111_0111;

    logic clk, rst_n = 0;
    logic [17:0] ctrl, last;

    int phase, tick, frame;
    bit held = 1, last_held = 1;
    int last_phase;
    int failures, checked, shown;

    sequencer dut (.in({rst_n, clk}), .ctrl(ctrl));

    initial clk = 0;
    always #781.25 clk = ~clk;

    function automatic string name(input int bit_index);
        string text;
        case (bit_index)
            C1_RST:  return "c1_rst";
            CIN_SUM: return "cin_sum";
            CIN_VCM: return "cin_vcm";
            CIN_VIN: return "cin_vin";
            E2_RST:  return "e2_rst";
            E4_RST:  return "e4_rst";
            E3_RST:  return "e3_rst";
            C3A:     return "c3a";
            HOLD:    return "hold";
            E2_COMP: return "e2_comp";
        endcase
        if (bit_index < CI4_1)
            text = $sformatf("s%0d", bit_index - S1 + 1);
        else
            text = $sformatf("ci4_%0d", bit_index - CI4_1 + 1);
        return text;
    endfunction

    function automatic string phase_name(input int index);
        string text;
        text = "T";
        if (index != 0)
            text = $sformatf("T%0d", index);
        return text;
    endfunction

    // the timing table, outside reset and the clearing frames
    //                          comp,hold  ci4_4..1  s4..1  c3a,e3,e4,e2  vin,vcm,sum,c1
    function automatic logic [17:0] table_word(input int index, input int count);
        case (index)
            0: case (count)
                0:       return 18'b00_0000_0000_0000_0000;
                1, 2:    return 18'b00_1111_0000_1111_0111;
                3:       return 18'b00_1111_0000_1000_0111;
                4:       return 18'b00_0000_0000_0000_0111;
                5:       return 18'b00_0000_0000_0000_0010;
                default: return 18'b00_0000_0000_0000_1010;
            endcase
            1: case (count)
                0:       return 18'b00_0000_0000_0000_0000;
                1, 2:    return 18'b00_0000_0000_0011_0000;
                7:       return 18'b10_0001_0001_0000_0000;
                default: return 18'b00_0001_0001_0000_0000;
            endcase
            2: case (count)
                0:       return 18'b00_0000_0000_0000_0000;
                1, 2:    return 18'b00_0000_0000_0011_0000;
                7:       return 18'b10_0010_0010_0000_0000;
                default: return 18'b00_0010_0010_0000_0000;
            endcase
            3: case (count)
                0:       return 18'b00_0000_0000_0000_0000;
                1, 2:    return 18'b00_0000_0000_0011_0000;
                7:       return 18'b10_0100_0100_0000_0000;
                default: return 18'b00_0100_0100_0000_0000;
            endcase
            default: case (count)
                0:       return 18'b00_0000_0000_0000_0000;
                1, 2:    return 18'b00_0000_0000_0011_0000;
                3, 4:    return 18'b00_1000_1000_1000_0000;
                7:       return 18'b11_1000_1000_1000_0000;
                default: return 18'b01_1000_1000_1000_0000;
            endcase
        endcase
    endfunction

    // C1 stays shorted from the release up to tick 1 of T two frames on, so frame 2 computes first
    function automatic bit clearing();
        return frame < 2 || (frame == 2 && phase == 0 && tick == 0);
    endfunction

    function automatic string place();
        string text;
        text = "in reset";
        if (!held)
            text = $sformatf("at frame %0d, %s tick %0d", frame, phase_name(phase), tick);
        return text;
    endfunction

    task automatic fail(input string rule, input string detail);
        failures++;
        if (shown < SHOWN)
            $display("failure: %s %s, %s", rule, place(), detail);
        else if (shown == SHOWN)
            $display("failure: further failures are counted but not shown");
        shown++;
    endtask

    function automatic string differences(input logic [17:0] want, input logic [17:0] got);
        string text;
        text = "";
        for (int i = 17; i >= 0; i--)
            if (got[i] !== want[i])
                text = {text, (text == "") ? "" : ", ", $sformatf("%s %b for %b", name(i), got[i], want[i])};
        return text;
    endfunction

    task automatic check_plates();
        if (ctrl[CIN_VCM] && ctrl[CIN_VIN])
            fail("plate", "CIN's input plate on vcm and vin together");
    endtask

    task automatic check_resets();
        logic [17:0] evaluation;
        logic [17:0] resets;

        // auto-zero of CI4_i and C3a in T runs with the resets closed
        evaluation = '0;
        evaluation[CIN_VIN] = ctrl[CIN_VIN];
        evaluation[E2_COMP] = ctrl[E2_COMP];
        evaluation[HOLD] = ctrl[HOLD];
        evaluation[11:8] = ctrl[11:8];
        if (phase != 0) begin
            evaluation[15:12] = ctrl[15:12];
            evaluation[C3A] = ctrl[C3A];
        end

        resets = '0;
        resets[E2_RST] = ctrl[E2_RST];
        resets[E4_RST] = ctrl[E4_RST];
        resets[E3_RST] = ctrl[E3_RST];
        resets[C1_RST] = ctrl[C1_RST] && !clearing();

        for (int r = 0; r < 18; r++)
            for (int e = 0; e < 18; e++)
                if (resets[r] && evaluation[e])
                    fail("overlap", $sformatf("%s with %s", name(r), name(e)));
    endtask

    task automatic check_phase_rules();
        for (int i = 1; i <= 4; i++) begin
            if (ctrl[S1 + i - 1] && phase != i)
                fail("own phase", $sformatf("s%0d outside T%0d", i, i));
            if (ctrl[CI4_1 + i - 1] && phase != i && phase != 0)
                fail("own phase", $sformatf("ci4_%0d outside T%0d and the auto-zero", i, i));
        end
        if (ctrl[HOLD] && phase != 4)
            fail("hold", "hold outside T4");
        if (ctrl[E2_COMP] && (phase == 0 || tick != 7))
            fail("e2_comp", "e2_comp outside the last tick of T1 to T4");
        if (ctrl[E2_COMP] && phase != 0 && !ctrl[S1 + phase - 1])
            fail("e2_comp", "e2_comp without its section's arrays");
        if (clearing() && !ctrl[C1_RST])
            fail("clearing", "C1 released inside the clearing frames");

        // the auto-zeroed plates open while E1 is in unity gain with CIN on vcm
        if (!last_held && last_phase == 0)
            for (int i = 1; i <= 4; i++)
                if (last[CI4_1 + i - 1] && !ctrl[CI4_1 + i - 1] && !(ctrl[C1_RST] && ctrl[CIN_VCM]))
                    fail("auto-zero", $sformatf("ci4_%0d opened without C1 shorted and CIN on vcm", i));
    endtask

    task automatic check();
        logic [17:0] want;
        checked++;
        check_plates();
        if (held) begin
            if (ctrl !== RESET_WORD)
                fail("reset state", differences(RESET_WORD, ctrl));
        end else begin
            want = table_word(phase, tick);
            if (clearing())
                want[C1_RST] = 1'b1;
            if (ctrl !== want)
                fail("table", differences(want, ctrl));
            check_resets();
            check_phase_rules();
        end
        last = ctrl;
        last_held = held;
        last_phase = phase;
    endtask

    always @(negedge clk)
        check();

    always @(posedge clk)
        if (!held) begin
            if (tick < 7) begin
                tick <= tick + 1;
            end else begin
                tick <= 0;
                phase <= (phase + 1) % 5;
                if (phase == 4)
                    frame <= frame + 1;
            end
        end

    // reset is asserted and released between clock edges
    task automatic enter_reset();
        rst_n = 0;
        held = 1;
        #1;
        if (ctrl !== RESET_WORD)
            fail("reset at once", differences(RESET_WORD, ctrl));
    endtask

    task automatic leave_reset();
        @(negedge clk);
        #300;
        rst_n = 1;
        held = 0;
        phase = 0;
        tick = 1;
        frame = 0;
    endtask

    task automatic run_until(input int until_frame, input int until_phase, input int until_tick);
        while (!(frame == until_frame && phase == until_phase && tick == until_tick))
            @(negedge clk);
        #200;
    endtask

    initial begin
        repeat (3) @(negedge clk);

        // power-up reset, then six frames
        leave_reset();
        repeat (6 * 40) @(negedge clk);

        // reset in the middle of a computing frame
        run_until(6, 2, 5);
        enter_reset();
        repeat (3) @(negedge clk);
        leave_reset();

        // reset inside the second clearing frame restarts the clearing
        run_until(1, 3, 2);
        enter_reset();
        repeat (2) @(negedge clk);
        leave_reset();
        repeat (5 * 40) @(negedge clk);

        // the real-number model's step output against the ideal response is to be judged here,
        // once the model exists; until then this bench holds the controls alone

        $display("ticks_checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
