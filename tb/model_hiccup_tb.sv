`timescale 1ns/1ps

// repeat blanking of the model in a sustained short
module model_hiccup_tb;

    parameter real VIN_LEVEL = 3.3;
    parameter real SHORT_START = 2e6;       // ns
    parameter real SHORT_LENGTH = 200e6;    // ns
    parameter real MODEL_STEP = 100.0;      // ns, coarser than the default for the 200 ms run

    real vin = 0.0, vref = 1.2, iload = 0.0, vforce = 0.0;
    logic force_en = 1'b0;
    logic en_fb = 1'b0, en_pg = 1'b0, en_sense = 1'b0, pass_off = 1'b0;
    real vout, iout, atest;
    logic pass_on;

    ldo_model #(.STEP(MODEL_STEP)) dut (.*);

    string path;
    int file;
    real level, rise_first, rise_last, rise_time, width_sum;
    real period;
    int rises, falls;
    logic high;

    // input ramp over 100 us
    initial
        for (int tick = 1; tick <= 1000; tick++)
            #100 vin = VIN_LEVEL * tick / 1000.0;

    // pulse edges where the pass current crosses halfway between the two region currents
    always #(MODEL_STEP) begin
        if ($realtime > SHORT_START && $realtime <= SHORT_START + SHORT_LENGTH) begin
            if (!high && iout > level) begin
                high = 1'b1;
                rises = rises + 1;
                if (rises == 1)
                    rise_first = $realtime;
                rise_last = $realtime;
                rise_time = $realtime;
                $fdisplay(file, "rise %.3f", ($realtime - SHORT_START) * 1e-6);
            end else if (high && iout < level) begin
                high = 1'b0;
                falls = falls + 1;
                width_sum = width_sum + $realtime - rise_time;
                $fdisplay(file, "fall %.3f", ($realtime - SHORT_START) * 1e-6);
            end
        end
    end

    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("model hiccup: no +out=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model hiccup: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "# written by tb/model_hiccup_tb.sv: edges of the repeat blanking (ms after the short begins)");
        level = 0.5 * (dut.I_LIMIT + dut.I_SHORT);
        high = 1'b0;
        rises = 0;
        falls = 0;
        width_sum = 0.0;

        #(SHORT_START);
        force_en = 1'b1;
        vforce = 0.0;
        #(SHORT_LENGTH);
        force_en = 1'b0;
        $fclose(file);

        // period from the first rise to the last, width from the complete pulses
        if (rises < 2 || falls < 1) begin
            $display("model hiccup: fewer than two repeat pulses in %.0f ms", SHORT_LENGTH * 1e-6);
            $fatal(1);
        end
        $display("model hiccup: %0d repeat pulses in a %.0f ms short, edges in %s", rises, SHORT_LENGTH * 1e-6, path);
        period = (rise_last - rise_first) / (rises - 1);
        $display("  period %.3f ms, width %.3f ms, duty %.2f %%, first pulse %.3f ms after the short begins",
                 period * 1e-6, width_sum / falls * 1e-6, 100.0 * width_sum / falls / period,
                 (rise_first - SHORT_START) * 1e-6);
        $finish;
    end

endmodule
