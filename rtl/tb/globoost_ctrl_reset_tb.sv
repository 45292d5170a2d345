// globoost control logic reset test

`timescale 1ns / 1ps

module globoost_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int STARTS = 64;
    localparam int RUNS = 2 * STARTS;
    localparam int RESET_PERIODS = 20;
    localparam int RELEASE_PERIODS = 24;

    // Every run has its own copy of the logic, so that each one starts from
    // power-up with all flops unknown. Run r starts CLK, EN and CMP at the
    // values that r modulo 64 picks from x, z, 0 and 1, and keeps its clock
    // running through reset when r is 64 or more and held otherwise.
    logic [RUNS-1:0] clk;
    logic [RUNS-1:0] en;
    logic [RUNS-1:0] cmp;
    wire [RUNS-1:0] en1, en2, byp, ready;

    for (genvar run = 0; run < RUNS; run++) begin : copies
        globoost_ctrl dut (
            .clk(clk[run]),
            .en(en[run]),
            .cmp(cmp[run]),
            .en1(en1[run]),
            .en2(en2[run]),
            .byp(byp[run]),
            .ready(ready[run])
        );
    end

    function automatic logic start_value(int choice);
        case (choice)
            0: return 1'bx;
            1: return 1'bz;
            2: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    function automatic string start_name(int run);
        string names = "xz01";
        return $sformatf("CLK %s EN %s CMP %s", names.substr(run % 4, run % 4),
                         names.substr(run / 4 % 4, run / 4 % 4), names.substr(run / 16 % 4, run / 16 % 4));
    endfunction

    bit [3:0] unknown_in_reset [RUNS];
    bit [3:0] unknown_after_release [RUNS];

    // Mark the outputs of every run that are x or z
    task automatic count_unknown(bit released);
        for (int run = 0; run < RUNS; run++) begin
            logic [3:0] levels = {en1[run], en2[run], byp[run], ready[run]};
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                if (levels[bit_index] !== 1'b0 && levels[bit_index] !== 1'b1) begin
                    if (released)
                        unknown_after_release[run][bit_index] = 1'b1;
                    else
                        unknown_in_reset[run][bit_index] = 1'b1;
                end
            end
        end
    endtask
    int count;
    int total = 0;

    task automatic clock_running(logic level);
        for (int run = STARTS; run < RUNS; run++)
            clk[run] = level;
    endtask

    initial begin
        // power up with nothing driven
        clk = 'x;
        en = 'x;
        cmp = 'x;
        #1;

        // drive the starting values
        for (int run = 0; run < RUNS; run++) begin
            clk[run] = start_value(run % 4);
            en[run] = start_value(run / 4 % 4);
            cmp[run] = start_value(run / 16 % 4);
        end
        #(2 * PERIOD);
        $display("%0d runs powered up with CLK, EN and CMP each at x, z, 0 or 1", RUNS);

        // reset with CLK held in the first half and running in the second
        en = '0;
        for (int index = 0; index < RESET_PERIODS; index++) begin
            #(PERIOD / 4);
            clock_running(1'b1);
            #(PERIOD / 4);
            count_unknown(1'b0);
            #(PERIOD / 4);
            clock_running(1'b0);
            #(PERIOD / 4);
            count_unknown(1'b0);
        end
        $display("EN held low for %0d periods, CLK held in runs 0 to %0d and running in runs %0d to %0d",
                 RESET_PERIODS, STARTS - 1, STARTS, RUNS - 1);

        // release with every input driven and every clock running
        cmp = '0;
        clk = '0;
        #(PERIOD / 2);
        en = '1;
        for (int index = 0; index < RELEASE_PERIODS; index++) begin
            #(PERIOD / 2);
            clk = '1;
            #(PERIOD / 4);
            count_unknown(1'b1);
            #(PERIOD / 4);
            clk = '0;
            #(PERIOD / 4);
            cmp = (index % 8) < 3 ? '1 : '0;
            count_unknown(1'b1);
        end
        $display("EN raised and %0d periods run with CMP in bursts", RELEASE_PERIODS);

        for (int run = 0; run < RUNS; run++) begin
            count = $countones(unknown_in_reset[run]) + $countones(unknown_after_release[run]);
            if (count != 0)
                $display("%s, CLK %s in reset: EN1 EN2 BYP READY unknown %b in reset, %b after release",
                         start_name(run), run < STARTS ? "held" : "running",
                         unknown_in_reset[run], unknown_after_release[run]);
            total += count;
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
