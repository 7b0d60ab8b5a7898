// ============================================================================
// limiter_controller_tb.v      Testbench of the limiter release controller
// ============================================================================

`timescale 1ns/1ps

module limiter_controller_tb;

    parameter real PERIOD_NS = 250.0;

    reg        over;
    reg        clock;
    reg        reset;
    wire [2:0] code;
    wire       active;

    reg [8*32:1] case_name;
    integer      case_errors;
    integer      errors;
    integer      edges;
    integer      edges_before;
    integer      step;
    realtime     changed_at;
    realtime     event_at;

    limiter_controller dut (
        .over   (over),
        .clock  (clock),
        .reset  (reset),
        .code   (code),
        .active (active)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(posedge clock)
        edges = edges + 1;

    always @(code)
        changed_at = $realtime;

    // ------------------------------------------------------------------------
    // Tasks
    // ------------------------------------------------------------------------

    task start_case;
        input [8*32:1] name;
        begin
            case_name   = name;
            case_errors = 0;
        end
    endtask

    task end_case;
        begin
            if (case_errors == 0)
                $display("PASS: %0s", case_name);
            errors = errors + case_errors;
        end
    endtask

    task fail;
        input [8*48:1] detail;
        begin
            $display("FAIL: %0s: %0s (code %b, active %b, at %0t)",
                     case_name, detail, code, active, $realtime);
            case_errors = case_errors + 1;
        end
    endtask

    task expect_code;
        input [2:0]    value;
        input [8*48:1] detail;
        begin
            if (code !== value || active !== (value != 3'd0))
                fail(detail);
        end
    endtask

    // The set and reset are nonblocking, so a #0 check still reads the old
    // code. The change time of the monitor shows the step instead.
    task expect_change_at;
        input [2:0]    value;
        input realtime at;
        input [8*48:1] detail;
        begin
            expect_code(value, detail);
            if (changed_at != at)
                fail({detail, ", late"});
        end
    endtask

    // One period of the release clock, left low
    task pulse;
        begin
            #(PERIOD_NS / 2.0) clock = 1'b1;
            #(PERIOD_NS / 2.0) clock = 1'b0;
        end
    endtask

    task set_over;
        input value;
        begin
            over     = value;
            event_at = $realtime;
            #1;
        end
    endtask

    task set_reset;
        input value;
        begin
            reset    = value;
            event_at = $realtime;
            #1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 3, " ns", 0);
        over   = 1'b0;
        clock  = 1'b0;
        reset  = 1'b0;
        errors = 0;
        edges  = 0;

        // 1. Reset
        start_case("reset clears code");
        #10;
        set_reset(1'b1);
        expect_change_at(3'd0, event_at, "code after reset");
        pulse;
        expect_code(3'd0, "code after a clock edge in reset");
        set_reset(1'b0);
        pulse;
        expect_code(3'd0, "code after reset falls");
        end_case;

        // 2. Attack with the clock stopped
        start_case("attack without clock");
        #100;
        edges_before = edges;
        set_over(1'b1);
        expect_change_at(3'd7, event_at, "code as over rises");
        #1000;
        expect_code(3'd7, "code 1 us after over rises");
        if (edges != edges_before)
            fail("clock edges seen");
        end_case;

        // 3. Over held through clock edges
        start_case("over held through clock");
        for (step = 1; step <= 4; step = step + 1) begin
            pulse;
            expect_code(3'd7, "code on an edge with over high");
        end
        end_case;

        // 4. Release
        start_case("release in seven edges");
        #10;
        set_over(1'b0);
        expect_code(3'd7, "code as over falls");
        for (step = 6; step >= 0; step = step - 1) begin
            pulse;
            expect_code(step, "code after a release edge");
        end
        end_case;

        // 5. Hold at zero
        start_case("hold at zero");
        for (step = 1; step <= 4; step = step + 1) begin
            pulse;
            expect_code(3'd0, "code on an edge at zero");
        end
        end_case;

        // 6. Over during release
        start_case("over during release");
        set_over(1'b1);
        set_over(1'b0);
        for (step = 1; step <= 3; step = step + 1)
            pulse;
        expect_code(3'd4, "code three edges into release");
        #10;
        set_over(1'b1);
        expect_change_at(3'd7, event_at, "code as over returns");
        pulse;
        expect_code(3'd7, "code on the next edge");
        set_over(1'b0);
        pulse;
        expect_code(3'd6, "code on the first edge of release");
        end_case;

        // 7. Stopped clock during release
        start_case("stopped clock");
        pulse;
        expect_code(3'd5, "code before the clock stops");
        event_at = $realtime;
        #100000;
        expect_code(3'd5, "code after 100 us without edges");
        if (changed_at > event_at)
            fail("code moved without an edge");
        end_case;

        // 8. Reset against the set
        start_case("reset over attack");
        set_over(1'b1);
        expect_code(3'd7, "code with over high");
        set_over(1'b0);
        set_reset(1'b1);
        expect_change_at(3'd0, event_at, "code as reset rises at code 7");
        set_reset(1'b0);
        set_over(1'b1);
        expect_code(3'd7, "code as over rises again");
        set_reset(1'b1);
        expect_change_at(3'd0, event_at, "code as reset rises with over high");
        pulse;
        expect_code(3'd0, "code on an edge with both high");
        set_over(1'b0);
        set_over(1'b1);
        expect_code(3'd0, "code as over rises in reset");
        set_over(1'b0);
        set_reset(1'b0);
        pulse;
        expect_code(3'd0, "code after both fall");
        end_case;

        // The power-on reset may let go while the detector already reports
        // over, and the switch must then close without a clock edge.
        start_case("reset falls with over high");
        set_reset(1'b1);
        set_over(1'b1);
        expect_code(3'd0, "code in reset with over high");
        set_reset(1'b0);
        expect_change_at(3'd7, event_at, "code as reset falls with over high");
        set_over(1'b0);
        end_case;

        if (errors != 0)
            $fatal(1, "limiter_controller_tb: %0d checks failed", errors);
        $display("limiter_controller_tb: all cases passed");
        $finish;
    end

endmodule
