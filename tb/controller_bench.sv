`timescale 1ns/1ps

module controller_bench;

    localparam real HALF_PERIOD = 25.0;
    localparam logic [11:0] KEY = 12'hA5C;

    localparam logic [3:0] NORMAL = 4'b0000;
    localparam logic [3:0] FB = 4'b0001;
    localparam logic [3:0] PG = 4'b0010;
    localparam logic [3:0] LSENSE = 4'b0011;
    localparam logic [3:0] PASS_OFF = 4'b0100;

    logic rst_n;
    logic tm_clk;
    logic tm_din;
    logic tm_csn;
    logic en_fb;
    logic en_pg;
    logic en_sense;
    logic pass_off;

    real vin = 3.3;
    real vref = 1.2;
    real iload = 1e-3;
    real vforce = 0.0;
    logic force_en = 1'b0;
    real vout;
    real iout;
    real atest;
    logic pass_on;

    int checks = 0;
    int failures = 0;
    int overlaps = 0;
    int unknowns = 0;
    bit watch_unknown = 0;
    logic [3:0] mode = NORMAL;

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

    ldo_model regulator (
        .vin(vin),
        .vref(vref),
        .iload(iload),
        .force_en(force_en),
        .vforce(vforce),
        .en_fb(en_fb),
        .en_pg(en_pg),
        .en_sense(en_sense),
        .pass_off(pass_off),
        .vout(vout),
        .iout(iout),
        .atest(atest),
        .pass_on(pass_on)
    );

    function automatic logic [3:0] enables_of(logic [3:0] code);
        case (code)
            FB: return 4'b0001;
            PG: return 4'b0010;
            LSENSE: return 4'b0100;
            PASS_OFF: return 4'b1000;
            default: return 4'b0000;
        endcase
    endfunction

    task automatic check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic check_enables(logic [3:0] code, string what);
        logic [3:0] seen;
        seen = {pass_off, en_sense, en_pg, en_fb};
        check(seen === enables_of(code),
              $sformatf("%s: enables %b, expected %b", what, seen, enables_of(code)));
    endtask

    // more than one enable, or an unknown one once reset has been applied
    always @(en_fb, en_pg, en_sense, pass_off) begin
        logic [3:0] enables;
        #0.001;
        enables = {pass_off, en_sense, en_pg, en_fb};
        if ($countones(enables) > 1) begin
            overlaps++;
            $display("FAIL at %t: enables %b at once", $realtime, enables);
        end
        if (watch_unknown && $isunknown(enables))
            unknowns++;
    end

    // serial host, mode 0: data set on the falling edge, sampled on the rising one
    task automatic clock_bit(logic bit_value);
        tm_din = bit_value;
        #(HALF_PERIOD) tm_clk = 1'b1;
        #(HALF_PERIOD) tm_clk = 1'b0;
    endtask

    task automatic send_bits(logic [63:0] bits, int length, logic [3:0] expected, string what);
        tm_csn = 1'b0;
        for (int i = length - 1; i >= 0; i--)
            clock_bit(bits[i]);
        if (length == 0)
            #(2 * HALF_PERIOD);
        check_enables(mode, {what, ", before tm_csn rises"});
        tm_csn = 1'b1;
        #1;
        check_enables(expected, what);
        mode = expected;
        #(2 * HALF_PERIOD - 1);
    endtask

    task automatic send_frame(logic [15:0] word, logic [3:0] expected, string what);
        send_bits({48'b0, word}, 16, expected, what);
    endtask

    task automatic enter(logic [3:0] code);
        send_frame({KEY, code}, code, $sformatf("enter mode %b", code));
    endtask

    // a node counts as settled after 20 samples in a row within the band, 1 us apart
    task automatic wait_settled(bit on_atest, real target, real tolerance, real limit_us, string what);
        int in_band = 0;
        int samples = 0;
        real level;
        while (in_band < 20 && samples < limit_us) begin
            #1000;
            samples++;
            level = on_atest ? atest : vout;
            if (level > target * (1.0 - tolerance) && level < target * (1.0 + tolerance))
                in_band++;
            else
                in_band = 0;
        end
        check(in_band == 20, $sformatf("%s: %s at %.4f V, not settled at %.3f V within %.0f us",
                                      what, on_atest ? "ATEST" : "VOUT", level, target, limit_us));
    endtask

    task automatic check_regulating(string what);
        wait_settled(0, 1.8, 0.03, 3000.0, what);
        check(pass_on === 1'b1, $sformatf("%s: pass held off", what));
    endtask

    task automatic check_pass_held_off(string what);
        #10000;
        check(pass_on === 1'b0, $sformatf("%s: pass not held off", what));
        check(iout < 1e-6 && iout > -1e-6, $sformatf("%s: pass current %.3e A", what, iout));
    endtask

    task automatic check_atest_open(string what);
        check(atest < 1e-3 && atest > -1e-3, $sformatf("%s: ATEST %.4f V with the mux open", what, atest));
    endtask

    // a rejected frame must leave whichever mode it finds, so the modes are taken in turn
    int next_mode = 1;

    task automatic reject_from(logic [3:0] code, logic [63:0] bits, int length, string what);
        enter(code);
        send_bits(bits, length, NORMAL, what);
    endtask

    task automatic reject(logic [63:0] bits, int length, string what);
        reject_from(next_mode[3:0], bits, length, what);
        next_mode = next_mode % 4 + 1;
    endtask

    initial begin
        logic [15:0] valid;

        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        tm_clk = 1'b0;
        tm_din = 1'b0;
        tm_csn = 1'b1;

        // power-on with reset held
        #200;
        check_enables(NORMAL, "reset held at power-on");
        rst_n = 1'b1;
        watch_unknown = 1;
        check_regulating("normal mode after power-on");
        check_atest_open("normal mode after power-on");

        // every mode entered with the regulator, and left with a normal frame
        enter(FB);
        check_regulating("FB mode");
        wait_settled(1, 1.2, 0.03, 1000.0, "FB mode");
        enter(NORMAL);
        check_regulating("normal mode after FB");
        check_atest_open("normal mode after FB");

        enter(PG);
        check_regulating("PG mode");
        enter(NORMAL);
        check_regulating("normal mode after PG");
        check_atest_open("normal mode after PG");

        enter(LSENSE);
        check_pass_held_off("LSENSE mode");
        enter(NORMAL);
        check_regulating("normal mode after LSENSE");
        check_atest_open("normal mode after LSENSE");

        enter(PASS_OFF);
        check_pass_held_off("PASS_OFF mode");
        check_atest_open("PASS_OFF mode");
        enter(NORMAL);
        check_regulating("normal mode after PASS_OFF");
        check_atest_open("normal mode after PASS_OFF");

        // every mode left for every other mode
        for (int from = 1; from <= 4; from++)
            for (int to = 1; to <= 4; to++)
                if (to != from) begin
                    enter(from[3:0]);
                    enter(to[3:0]);
                end
        enter(NORMAL);

        // key off by one bit, and keys far off
        for (int i = 0; i < 12; i++)
            reject({48'b0, KEY ^ (12'b1 << i), PG}, 16, $sformatf("key bit %0d flipped", i + 4));
        reject({48'b0, 12'h000, FB}, 16, "key 0x000");
        reject({48'b0, ~KEY, FB}, 16, "key inverted");
        reject({48'b0, KEY, FB} >> 4, 16, "key shifted by one nibble");

        // unknown modes
        for (int code = 5; code < 16; code++)
            reject({48'b0, KEY, code[3:0]}, 16, $sformatf("unknown mode %b", code[3:0]));

        // short frames: a good frame cut short, one whose last 15 bits follow a frame ending in 1,
        // one bit, and no clock at all
        reject({48'b0, {KEY, FB} >> 1}, 15, "15 bits, frame cut short");
        valid = {KEY, PG};
        reject_from(FB, {49'b0, valid[14:0]}, 15, "15 bits completing a stale frame");
        reject(64'b1, 1, "one bit");
        reject(64'b0, 0, "no clock");

        // long frames: an extra leading bit, an extra trailing bit, and 48 bits ending in a good frame
        reject({47'b0, 1'b0, KEY, PG}, 17, "17 bits, extra leading 0");
        reject({47'b0, 1'b1, KEY, LSENSE}, 17, "17 bits, extra leading 1");
        reject({47'b0, KEY, PASS_OFF, 1'b0}, 17, "17 bits, extra trailing 0");
        reject({16'b0, 32'hA5C1_A5C2, KEY, FB}, 48, "48 bits ending in a good frame");

        // reset in the middle of a frame, then the rest of that frame
        enter(FB);
        tm_csn = 1'b0;
        valid = {KEY, PG};
        for (int i = 15; i >= 8; i--)
            clock_bit(valid[i]);
        #5 rst_n = 1'b0;
        #1;
        check_enables(NORMAL, "reset in the middle of a frame");
        #20 rst_n = 1'b1;
        mode = NORMAL;
        for (int i = 7; i >= 0; i--)
            clock_bit(valid[i]);
        tm_csn = 1'b1;
        #1;
        check_enables(NORMAL, "rest of a frame cut by reset");
        #(2 * HALF_PERIOD);

        // a good frame's 16 bits after a reset inside an open frame do not count
        enter(FB);
        tm_csn = 1'b0;
        for (int i = 0; i < 4; i++)
            clock_bit(1'b1);
        #5 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        mode = NORMAL;
        valid = {KEY, PG};
        for (int i = 15; i >= 0; i--)
            clock_bit(valid[i]);
        tm_csn = 1'b1;
        #1;
        check_enables(NORMAL, "good frame's bits after a reset inside an open frame");
        #(2 * HALF_PERIOD);

        // reset during a frame with tm_csn rising while reset is held, then a whole frame
        enter(PASS_OFF);
        tm_csn = 1'b0;
        for (int i = 15; i >= 4; i--)
            clock_bit(valid[i]);
        rst_n = 1'b0;
        #1;
        check_enables(NORMAL, "reset during a frame in PASS_OFF");
        tm_csn = 1'b1;
        #(2 * HALF_PERIOD) rst_n = 1'b1;
        mode = NORMAL;
        #(2 * HALF_PERIOD);
        enter(LSENSE);

        // reset with no frame under way
        rst_n = 1'b0;
        #1;
        check_enables(NORMAL, "reset between frames");
        #(2 * HALF_PERIOD) rst_n = 1'b1;
        mode = NORMAL;
        #(2 * HALF_PERIOD);

        // back to back, tm_csn high for one clock period while the clock keeps running
        tm_csn = 1'b0;
        valid = {KEY, FB};
        for (int i = 15; i >= 0; i--)
            clock_bit(valid[i]);
        tm_csn = 1'b1;
        #1;
        check_enables(FB, "first of two frames back to back");
        tm_din = 1'b1;
        #(HALF_PERIOD - 1) tm_clk = 1'b1;
        #(HALF_PERIOD) tm_clk = 1'b0;
        tm_csn = 1'b0;
        valid = {KEY, PG};
        for (int i = 15; i >= 0; i--)
            clock_bit(valid[i]);
        check_enables(FB, "second of two frames back to back, before tm_csn rises");
        tm_csn = 1'b1;
        #1;
        check_enables(PG, "second of two frames back to back");
        mode = PG;

        // back to back, a good frame and a short one
        #(2 * HALF_PERIOD - 1);
        send_frame({KEY, LSENSE}, LSENSE, "good frame before a short one");
        send_bits({48'b0, KEY, FB} >> 2, 14, NORMAL, "short frame right after a good one");

        // clocks with tm_csn high are ignored
        tm_din = 1'b1;
        repeat (5) begin
            #(HALF_PERIOD) tm_clk = 1'b1;
            #(HALF_PERIOD) tm_clk = 1'b0;
        end
        send_frame({KEY, PASS_OFF}, PASS_OFF, "frame after clocks with tm_csn high");
        check_pass_held_off("PASS_OFF mode at the end");
        enter(NORMAL);
        check_regulating("normal mode at the end");
        check_atest_open("normal mode at the end");

        check(overlaps == 0, $sformatf("%0d times more than one enable", overlaps));
        check(unknowns == 0, $sformatf("%0d unknown enable values after reset", unknowns));
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time, reached only if the sequence hangs
    initial begin
        #100_000_000;
        $fatal(1, "controller bench did not finish within 100 ms");
    end

endmodule
