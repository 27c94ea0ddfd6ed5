`timescale 1ns/1ps

// load and line regulation of the model
module model_sweeps_tb;

    parameter real DWELL = 2e6;             // ns a point
    parameter real WINDOW = 0.5e6;          // ns averaged at the end of a point
    parameter real MODEL_STEP = 50.0;       // ns

    real vin = 0.0, vref = 1.2, iload = 0.0, vforce = 0.0;
    logic force_en = 1'b0;
    logic en_fb = 1'b0, en_pg = 1'b0, en_sense = 1'b0, pass_off = 1'b0;
    real vout, iout, atest;
    logic pass_on;

    ldo_model #(.STEP(MODEL_STEP)) dut (.*);

    string load_path, line_path;
    int load_file, line_file;
    real level, mean, load_first, load_last, line_first, line_last;

    task automatic settle(output real vout_mean);
        real sum;
        int count;
        #(DWELL - WINDOW);
        sum = 0.0;
        count = 0;
        repeat (int'(WINDOW / 1e3)) begin
            #1e3;
            sum = sum + vout;
            count = count + 1;
        end
        vout_mean = sum / count;
    endtask

    initial begin
        if (!$value$plusargs("load=%s", load_path) || !$value$plusargs("line=%s", line_path)) begin
            $display("model sweeps: give +load=FILE and +line=FILE");
            $fatal(1);
        end
        load_file = $fopen(load_path, "w");
        line_file = $fopen(line_path, "w");
        if (load_file == 0 || line_file == 0) begin
            $display("model sweeps: cannot write %s or %s", load_path, line_path);
            $fatal(1);
        end
        $fdisplay(load_file, "# written by tb/model_sweeps_tb.sv: load (mA) and VOUT (V), 3.3 V input");
        $fdisplay(line_file, "# written by tb/model_sweeps_tb.sv: input (V) and VOUT (V), 1 mA load");

        // start-up, 100 us input ramp; the start-up overshoot at no load falls only through the
        // divider's 8 uA, so the first point waits 10 ms
        for (int tick = 1; tick <= 1000; tick++)
            #100 vin = 3.3 * tick / 1000.0;
        #10e6;

        for (int step = 0; step <= 20; step++) begin
            iload = step * 1e-3;
            settle(mean);
            $fdisplay(load_file, "%.1f %.6f", step * 1.0, mean);
            if (step == 0)
                load_first = mean;
            load_last = mean;
        end

        iload = 1e-3;
        for (int step = 0; step <= 13; step++) begin
            vin = 2.3 + 0.1 * step;
            settle(mean);
            $fdisplay(line_file, "%.1f %.6f", vin, mean);
            if (step == 0)
                line_first = mean;
            line_last = mean;
        end
        $fclose(load_file);
        $fclose(line_file);

        $display("model sweeps: %s and %s", load_path, line_path);
        $display("  load: %.5f V at 0 mA, %.5f V at 20 mA, %.3f mV (%.3f %%)", load_first, load_last,
                 (load_first - load_last) * 1e3, 100.0 * (load_first - load_last) / load_first);
        $display("  line: %.5f V at 2.3 V, %.5f V at 3.6 V, %.3f mV/V", line_first, line_last,
                 (line_last - line_first) * 1e3 / 1.3);
        $finish;
    end

endmodule
