`timescale 1ns/1ps

module controller_reset;

    localparam real HALF_PERIOD = 25.0;

    // outputs are sampled this long after each step, past the cell delays of a gate netlist
    localparam real SETTLE = 20.0;

    logic rst_n;
    logic tm_clk;
    logic tm_din;
    logic tm_csn;
    wire en_fb;
    wire en_pg;
    wire en_sense;
    wire pass_off;

    int samples = 0;
    int unknown = 0;

    ldo_testctl controller (
        .rst_n(rst_n),
        .tm_clk(tm_clk),
        .tm_din(tm_din),
        .tm_csn(tm_csn),
        .en_fb(en_fb),
        .en_pg(en_pg),
        .en_sense(en_sense),
        .pass_off(pass_off)
    );

    task automatic sample(string what);
        logic [3:0] enables;
        #(SETTLE);
        enables = {pass_off, en_sense, en_pg, en_fb};
        samples++;
        for (int i = 0; i < 4; i++)
            if (enables[i] !== 1'b0 && enables[i] !== 1'b1) begin
                unknown++;
                $display("unknown output at %t, %s: enables %b", $realtime, what, enables);
            end
    endtask

    // +clocks_known holds tm_clk at 0 and tm_csn at 1 where the inputs are unknown, for the gate
    // netlist. Its cell models take a flip-flop with an unknown clock level as clocked when reset
    // is released.
    task automatic inputs_unknown();
        if ($test$plusargs("clocks_known")) begin
            tm_clk = 1'b0;
            tm_csn = 1'b1;
        end else begin
            tm_clk = 1'bx;
            tm_csn = 1'bx;
        end
        tm_din = 1'bx;
    endtask

    task automatic inputs_idle();
        tm_clk = 1'b0;
        tm_din = 1'b0;
        tm_csn = 1'b1;
    endtask

    task automatic send_frame(logic [15:0] word);
        tm_csn = 1'b0;
        for (int i = 15; i >= 0; i--) begin
            tm_din = word[i];
            #(HALF_PERIOD) tm_clk = 1'b1;
            #(HALF_PERIOD) tm_clk = 1'b0;
        end
        tm_csn = 1'b1;
        #(2 * HALF_PERIOD);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-on: reset held, every input unknown
        rst_n = 1'b0;
        inputs_unknown();
        sample("power-on, reset held");
        #1000 sample("power-on, reset held 1 us");

        // release with the inputs still unknown, then idle
        rst_n = 1'b1;
        sample("reset released, inputs unknown");
        #1000 sample("reset released 1 us, inputs unknown");
        inputs_idle();
        sample("inputs idle");
        #1000 sample("inputs idle 1 us");

        // a mode set, then reset with the inputs unknown
        send_frame(16'hA5C1);
        sample("FB mode");
        inputs_unknown();
        rst_n = 1'b0;
        sample("reset in FB mode, inputs unknown");
        rst_n = 1'b1;
        sample("reset released, inputs unknown");
        #1000 sample("reset released 1 us, inputs unknown");
        inputs_idle();
        sample("inputs idle");

        // a mode set, then reset with the inputs idle
        send_frame(16'hA5C4);
        sample("PASS_OFF mode");
        rst_n = 1'b0;
        sample("reset in PASS_OFF mode, inputs idle");
        rst_n = 1'b1;
        sample("reset released, inputs idle");
        #1000 sample("reset released 1 us, inputs idle");

        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
