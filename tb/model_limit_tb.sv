`timescale 1ns/1ps

// bench/limit.spice on the model
module model_limit_tb;

    parameter real VIN_LEVEL = 3.3;

    real vin = 0.0, vref = 1.2, iload = 0.0, vforce = 0.0;
    logic force_en = 1'b1;
    logic en_fb = 1'b0, en_pg = 1'b0, en_sense = 1'b0, pass_off = 1'b0;
    real vout, iout, atest;
    logic pass_on;

    ldo_model #(
`ifdef MODEL_PARAMS
`include "model_params.svh"
`endif
    ) dut (.*);

    real t, force_current;
    real limit_sum = 0.0, short_sum = 0.0;
    int limit_count = 0, short_count = 0;

    // input ramp over 100 us, force at 1.4 V from 0.2 ms, 0 V from 3.01 ms
    always #10 begin
        t = $realtime * 1e-9;
        vin = t < 100e-6 ? VIN_LEVEL * t / 100e-6 : VIN_LEVEL;
        if (t < 150e-6)
            vforce = 0.0;
        else if (t < 200e-6)
            vforce = 1.4 * (t - 150e-6) / 50e-6;
        else if (t < 3e-3)
            vforce = 1.4;
        else if (t < 3.01e-3)
            vforce = 1.4 * (3.01e-3 - t) / 10e-6;
        else
            vforce = 0.0;
    end

    // mean forced current, the current the pass delivers less the divider's
    always #100 begin
        force_current = iout - dut.divider_current;
        if ($realtime >= 2.5e6 && $realtime < 3.0e6) begin
            limit_sum = limit_sum + force_current;
            limit_count = limit_count + 1;
        end
        if ($realtime >= 4.5e6 && $realtime < 5.0e6) begin
            short_sum = short_sum + force_current;
            short_count = short_count + 1;
        end
    end

    initial begin
        #5.0e6;
        if (limit_count == 0 || short_count == 0) begin
            $display("model limit test: no samples in a window");
            $fatal(1);
        end
        $display("ilim_ma = %.6e", 1e3 * limit_sum / limit_count);
        $display("isc_ma = %.6e", 1e3 * short_sum / short_count);
        $display("isc_ratio = %.6e", short_sum * limit_count / (limit_sum * short_count));
        $finish;
    end

endmodule
