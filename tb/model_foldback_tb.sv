`timescale 1ns/1ps

// foldback curve of the model, VOUT forced from 1.8 V to 0 and back
module model_foldback_tb;

    parameter real VIN_LEVEL = 3.3;
    parameter real STEP_V = 0.05;
    parameter real DWELL = 80e3;             // ns a step
    parameter int STEPS = 36;

    real vin = 0.0, vref = 1.2, iload = 0.0, vforce = 1.8;
    logic force_en = 1'b1;
    logic en_fb = 1'b0, en_pg = 1'b0, en_sense = 1'b0, pass_off = 1'b0;
    real vout, iout, atest;
    logic pass_on;

    ldo_model dut (.*);

    string path;
    int file;
    real level, sum, mean;
    real limit_current, short_current, fold_down, fold_up;
    int count;

    // input ramp over 100 us
    initial
        for (int tick = 1; tick <= 1000; tick++)
            #100 vin = VIN_LEVEL * tick / 1000.0;

    // mean forced current over the second half of a step
    task automatic hold(input real volts, output real current);
        vforce = volts;
        #(DWELL / 2);
        sum = 0.0;
        count = 0;
        repeat (int'(DWELL / 2 / 100)) begin
            #100;
            sum = sum + iout - dut.divider_current;
            count = count + 1;
        end
        current = sum / count;
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("model foldback: no +out=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model foldback: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "# written by tb/model_foldback_tb.sv: VOUT (V) and forced output current (mA), %.1f V input", VIN_LEVEL);

        // past start-up blanking at the top of the curve
        #1e6;
        fold_down = -1.0;
        fold_up = -1.0;
        for (int step = 0; step <= 2 * STEPS; step++) begin
            level = step <= STEPS ? 1.8 - step * STEP_V : (step - STEPS) * STEP_V;
            if (level < 0.0)
                level = 0.0;
            hold(level, mean);
            $fdisplay(file, "%.4f %.4f", level, mean * 1e3);
            if (level > 1.39 && level < 1.41 && step < STEPS)
                limit_current = mean;
            if (level < 1e-6)
                short_current = mean;
            if (step <= STEPS && fold_down < 0.0 && mean < 0.5 * (dut.I_LIMIT + dut.I_SHORT) && level < 1.4)
                fold_down = level;
            if (step > STEPS && fold_up < 0.0 && mean > 0.5 * (dut.I_LIMIT + dut.I_SHORT))
                fold_up = level;
        end
        $fclose(file);

        if (fold_down < 0.0 || fold_up < 0.0) begin
            $display("model foldback: no fold found on the curve");
            $fatal(1);
        end
        $display("model foldback: %0d points in %s", 2 * STEPS + 1, path);
        $display("  %.2f mA at 1.4 V, %.2f mA at 0 V, ratio %.3f", limit_current * 1e3, short_current * 1e3,
                 short_current / limit_current);
        $display("  folds back at %.2f V going down, returns to the limit at %.2f V going up", fold_down, fold_up);
        $finish;
    end

endmodule
