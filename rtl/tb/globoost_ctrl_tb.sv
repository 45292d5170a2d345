// globoost control logic bench

`timescale 1ns / 1ps

module globoost_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real HALF = PERIOD / 2;
    localparam real SETTLE = 15.0;
    localparam int RANDOM_PERIODS = 20000;
    localparam int REPORTED = 20;

    // An input that moves this close to a rising edge may or may not be
    // sampled by it, so the model then admits both outcomes. The window is
    // kept under SETTLE so that no check falls inside it.
    localparam real WINDOW = 8.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic cmp = 1'b0;
    wire en1, en2, byp, ready;

    globoost_ctrl dut (
        .clk(clk),
        .en(en),
        .cmp(cmp),
        .en1(en1),
        .en2(en2),
        .byp(byp),
        .ready(ready)
    );

    // Reference model, stepped at every clock edge. A state holds
    //   [5:4] rising edges seen since EN rose, saturating at 3
    //   [3]   EN2, the CMP sample of the last rising edge
    //   [2]   READY
    //   [1]   EN1
    //   [0]   a PH1 has run since EN rose (BYP is its inverse)
    // The model keeps the set of states that the logic may be in, one bit for
    // each state, because an input that moves inside WINDOW of a rising edge
    // has two lawful outcomes. A check keeps the states that match the outputs.
    typedef logic [63:0] state_set;
    localparam state_set RESET_SET = 64'd1;

    function automatic logic [5:0] rise_state(logic [5:0] state, logic sample);
        logic [1:0] edges = state[5:4];
        logic through = edges >= 2;
        logic holds_sample = edges == 3;
        logic ph2 = state[3];
        logic is_ready = state[2];

        // CMP is sampled once the enable has passed both synchroniser flops,
        // and READY latches when a sample taken after that finds CMP low
        return {edges == 3 ? 2'd3 : edges + 2'd1,
                through & sample,
                is_ready | (holds_sample & !ph2),
                state[1:0]};
    endfunction

    function automatic logic [5:0] fall_state(logic [5:0] state);
        logic through = state[5:4] >= 2;
        logic ph2 = state[3];
        logic ph1 = state[1];
        logic pumped = state[0];

        // PH1 runs only after a PH2, and BYP falls after the first PH1
        return {state[5:2], through & ph2, through & (pumped | ph1)};
    endfunction

    function automatic logic [3:0] outputs_of(logic [5:0] state);
        return {state[1], state[3], !state[0], state[2]};
    endfunction

    function automatic state_set rise_set(state_set states, logic sample);
        state_set next = '0;
        for (int state = 0; state < 64; state++)
            if (states[state])
                next[rise_state(state, sample)] = 1'b1;
        return next;
    endfunction

    function automatic state_set fall_set(state_set states);
        state_set next = '0;
        for (int state = 0; state < 64; state++)
            if (states[state])
                next[fall_state(state)] = 1'b1;
        return next;
    endfunction

    state_set states = RESET_SET;
    state_set before_rise = RESET_SET;
    realtime last_event = 0.0;
    realtime last_check = -1.0;
    realtime last_rise = -1.0e9;
    realtime last_fall = -1.0e9;
    realtime last_en_rise = -1.0e9;
    realtime last_cmp_change = -1.0e9;
    bit settled_checked = 1'b1;

    int seed = 1;
    int checks = 0;
    int failures = 0;
    int forks = 0;
    int high_seen [4];
    int low_seen [4];

    function automatic string output_name(int bit_index);
        case (bit_index)
            3: return "EN1";
            2: return "EN2";
            1: return "BYP";
            default: return "READY";
        endcase
    endfunction

    // Compare the outputs with every state the model allows
    task automatic check(string moment);
        logic [3:0] seen = {en1, en2, byp, ready};
        state_set matching = '0;
        logic [3:0] nearest = 'x;
        int fewest = 5;

        for (int state = 0; state < 64; state++) begin
            if (states[state]) begin
                logic [3:0] wanted = outputs_of(state);
                int wrong = 0;
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if (seen[bit_index] !== wanted[bit_index])
                        wrong++;
                if (wrong == 0)
                    matching[state] = 1'b1;
                if (wrong < fewest) begin
                    fewest = wrong;
                    nearest = wanted;
                end
            end
        end

        checks++;
        last_check = $realtime;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (seen[bit_index] === 1'b1)
                high_seen[bit_index]++;
            if (seen[bit_index] === 1'b0)
                low_seen[bit_index]++;
        end
        if (matching != '0) begin
            states = matching;
        end else begin
            // Keep the model's own states after a mismatch so that later
            // checks still compare against the function and not the DUT.
            if (failures < REPORTED)
                $display("mismatch at %0.1f ns %s: EN1 EN2 BYP READY are %b, expected %b",
                         $realtime, moment, seen, nearest);
            failures += fewest;
        end
    endtask

    // Advance time, checking once the outputs have settled
    task automatic pass(real duration);
        realtime end_time = $realtime + duration;
        if (!settled_checked && last_event + SETTLE <= end_time) begin
            #(last_event + SETTLE - $realtime);
            check("after the last edge");
            settled_checked = 1'b1;
        end
        #(end_time - $realtime);
    endtask

    // Check the held outputs before an event changes them
    task automatic before_event();
        if ($realtime >= last_event + SETTLE && $realtime > last_check)
            check("before an edge");
    endtask

    task automatic after_event();
        last_event = $realtime;
        settled_checked = 1'b0;
    endtask

    task automatic clock_rise();
        state_set next;
        before_event();
        clk = 1'b1;
        before_rise = states;
        last_rise = $realtime;
        if (en === 1'b1) begin
            next = rise_set(states, cmp);
            if ($realtime - last_cmp_change < WINDOW) begin
                next |= rise_set(states, !cmp);
                forks++;
            end
            if ($realtime - last_en_rise < WINDOW) begin
                next |= states;
                forks++;
            end
            states = next;
        end
        after_event();
    endtask

    task automatic clock_fall();
        before_event();
        clk = 1'b0;
        last_fall = $realtime;
        if (en === 1'b1)
            states = fall_set(states);
        after_event();
    endtask

    function automatic bit just_after_rise();
        return clk === 1'b1 && last_rise > last_fall && $realtime - last_rise < WINDOW;
    endfunction

    task automatic set_en(logic level);
        if (en === level)
            return;
        before_event();
        en = level;
        if (!level) begin
            states = RESET_SET;
        end else begin
            last_en_rise = $realtime;
            if (just_after_rise()) begin
                states |= rise_set(before_rise, cmp);
                forks++;
            end
        end
        after_event();
    endtask

    // CMP moves no output by itself, so it starts no settling time
    task automatic set_cmp(logic level);
        if (cmp === level)
            return;
        cmp = level;
        last_cmp_change = $realtime;
        if (en === 1'b1 && just_after_rise()) begin
            states |= rise_set(before_rise, level);
            forks++;
        end
    endtask

    // One period from a rising edge, CMP set half-way through the low phase
    task automatic period(logic sample);
        clock_rise();
        pass(HALF);
        clock_fall();
        pass(HALF / 2);
        set_cmp(sample);
        pass(HALF / 2);
    endtask

    task automatic periods(int count, logic sample);
        repeat (count)
            period(sample);
    endtask

    // Enable half-way through a low phase and wait for READY
    task automatic start();
        set_en(1'b0);
        periods(2, 1'b0);
        clock_rise();
        pass(HALF);
        clock_fall();
        pass(HALF / 2);
        set_en(1'b1);
        pass(HALF / 2);
        periods(6, 1'b0);
    endtask

    task automatic bursts(int high, int low, int count);
        repeat (count) begin
            periods(high, 1'b1);
            periods(low, 1'b0);
        end
    endtask

    task automatic report(string group);
        $display("%-44s %7d checks %6d forks %5d failures", group, checks, forks, failures);
    endtask

    // Directed groups
    task automatic directed_start();
        set_en(1'b0);
        pass(HALF);
        periods(3, 1'b1);
        clock_rise();
        pass(HALF);
        clock_fall();
        pass(HALF / 2);
        set_en(1'b1);
        pass(HALF / 2);
        periods(8, 1'b1);
        periods(10, 1'b0);
        report("enable with CMP high, then low");
        start();
        bursts(3, 5, 4);
        report("enable with CMP low, then bursts");
    endtask

    task automatic directed_toggle();
        start();
        repeat (40) begin
            period(1'b1);
            period(1'b0);
        end

        // move CMP inside the high phase as well
        repeat (30) begin
            clock_rise();
            pass(10.0);
            set_cmp(!cmp);
            pass(HALF - 10.0);
            clock_fall();
            pass(HALF);
        end
        report("CMP toggling every cycle");
    endtask

    task automatic directed_bursts();
        start();
        for (int high = 1; high <= 6; high++)
            for (int low = 1; low <= 6; low++)
                bursts(high, low, 2);
        report("bursts of 1 to 6 cycles");
        periods(400, 1'b0);
        bursts(3, 1, 1);
        periods(1000, 1'b0);
        bursts(1, 1, 1);
        periods(300, 1'b1);
        periods(5, 1'b0);
        report("long skips and a long burst");
    endtask

    // Hold CLK at a level for many periods, inside a burst and inside a skip
    task automatic hold_clock(logic level, logic sample, int count);
        if (level) begin
            clock_rise();
            pass(HALF / 2);
            set_cmp(sample);
            pass(count * PERIOD);
            set_cmp(!sample);
            pass(HALF / 2);
            clock_fall();
            pass(HALF);
        end else begin
            clock_rise();
            pass(HALF);
            clock_fall();
            pass(HALF / 2);
            set_cmp(sample);
            pass(count * PERIOD);
            set_cmp(!sample);
            pass(HALF / 2);
        end
    endtask

    // Drop EN while CLK is held, and raise it again before the clock returns
    task automatic reset_held_clock(logic level);
        periods(3, 1'b1);
        if (level)
            clock_rise();
        else begin
            clock_rise();
            pass(HALF);
            clock_fall();
        end
        pass(20 * PERIOD);
        set_en(1'b0);
        pass(20 * PERIOD);
        set_en(1'b1);
        pass(20 * PERIOD);
        if (level) begin
            clock_fall();
            pass(HALF);
        end
        periods(8, 1'b1);
        periods(8, 1'b0);
    endtask

    task automatic directed_clock_stops();
        start();
        for (int level = 0; level < 2; level++) begin
            periods(2, 1'b1);
            hold_clock(level, 1'b1, 60);
            periods(4, 1'b0);
            hold_clock(level, 1'b0, 60);
            periods(3, 1'b1);
            hold_clock(level, 1'b0, 60);
            periods(4, 1'b0);
            reset_held_clock(level);
        end
        report("CLK held high and low");
    endtask

    // Move EN by an offset from a rising (edge 0) or falling (edge 1) clock edge
    task automatic en_near_edge(logic level, int edge_kind, real offset);
        real first = edge_kind ? HALF : 0.0;
        real at = first + offset;

        // line up the step so that EN moves at the offset
        if (at < 0.0)
            at += PERIOD;
        clock_rise();
        if (at < HALF) begin
            pass(at);
            set_en(level);
            pass(HALF - at);
            clock_fall();
            pass(HALF);
        end else begin
            pass(HALF);
            clock_fall();
            pass(at - HALF);
            set_en(level);
            pass(PERIOD - at);
        end
    endtask

    task automatic directed_en_edges();
        real offsets [9] = '{-6.0, -3.0, -1.0, -0.001, 0.0, 0.001, 1.0, 3.0, 6.0};
        for (int edge_kind = 0; edge_kind < 2; edge_kind++) begin
            foreach (offsets[index]) begin
                start();
                bursts(2, 1, 2);
                periods(1, 1'b1);
                en_near_edge(1'b0, edge_kind, offsets[index]);
                periods(2, 1'b1);
                en_near_edge(1'b1, edge_kind, offsets[index]);
                periods(3, 1'b1);
                periods(3, 1'b0);
                bursts(1, 2, 3);
            end
        end
        report("EN moving near both clock edges");
    endtask

    // Random periods with stops, CMP runs and EN drops at any time
    localparam int RISE = 0;
    localparam int FALL = 1;
    localparam int CMP = 2;
    localparam int EN = 3;

    function automatic int draw(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    int cmp_run = 0;
    real step_at [5];
    int step_kind [5];
    logic step_level [5];
    int steps = 0;

    task automatic add_step(real at, int kind, logic level);
        int index = steps;

        // keep the steps in time order
        while (index > 0 && step_at[index - 1] > at) begin
            step_at[index] = step_at[index - 1];
            step_kind[index] = step_kind[index - 1];
            step_level[index] = step_level[index - 1];
            index--;
        end
        step_at[index] = at;
        step_kind[index] = kind;
        step_level[index] = level;
        steps++;
    endtask

    task automatic random_period();
        real high = HALF;
        real low = HALF;
        real length;
        real now = 0.0;

        // stretch or shorten a phase now and then
        case (draw(150))
            0: high += (1 + draw(80)) * PERIOD;
            1: low += (1 + draw(80)) * PERIOD;
            2: high = 2 * WINDOW + draw(30);
            3: low = 2 * WINDOW + draw(30);
            default: ;
        endcase
        length = high + low;
        steps = 0;
        add_step(0.0, RISE, 1'b1);
        add_step(high, FALL, 1'b0);

        // CMP in runs of bursts and skips, moving anywhere in the period
        if (cmp_run == 0) begin
            cmp_run = cmp ? 1 + draw(40) + (draw(10) == 0 ? draw(500) : 0) : 1 + draw(8);
            add_step(draw(int'(length * 10)) / 10.0, CMP, !cmp);
        end
        cmp_run--;

        // EN drops and returns, sometimes as a short glitch
        if (en === 1'b1 && draw(300) == 0) begin
            real fall_at = draw(int'(length * 10)) / 10.0;
            add_step(fall_at, EN, 1'b0);
            if (draw(4) == 0)
                add_step(fall_at + draw(int'(length - fall_at) + 1), EN, 1'b1);
        end else if (en !== 1'b1 && draw(3) == 0) begin
            add_step(draw(int'(length * 10)) / 10.0, EN, 1'b1);
        end

        for (int index = 0; index < steps; index++) begin
            pass(step_at[index] - now);
            now = step_at[index];
            case (step_kind[index])
                RISE: clock_rise();
                FALL: clock_fall();
                CMP: set_cmp(step_level[index]);
                EN: set_en(step_level[index]);
            endcase
        end
        if (length > now)
            pass(length - now);
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d from the command line", seed);
        else
            $display("seed %0d", seed);

        // reset from power-up
        #1;
        set_en(1'b0);
        pass(HALF);
        report("reset from power-up");

        directed_start();
        directed_toggle();
        directed_bursts();
        directed_clock_stops();
        directed_en_edges();

        start();
        for (int index = 1; index <= RANDOM_PERIODS; index++) begin
            random_period();
            if (index % 4000 == 0)
                report($sformatf("random, %0d of %0d periods", index, RANDOM_PERIODS));
        end
        periods(4, 1'b0);
        pass(PERIOD);

        for (int bit_index = 3; bit_index >= 0; bit_index--)
            $display("%-6s seen high at %0d checks and low at %0d", output_name(bit_index),
                     high_seen[bit_index], low_seen[bit_index]);
        $display("%0d checks, %0d forks, %0d mismatched bits", checks, forks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
