`timescale 1ns/1ps

module ldo_model #(
    // divider and loop
    parameter real DIVIDER_RATIO = 0.66667,          // model.block_divider_ratio (blk_divider.ratio)
    parameter real DIVIDER_RESISTANCE = 224.9e3,     // model.block_divider_kohm (blk_divider.idiv_ua)
    parameter real LOOP_GAIN_DB = 70.53,             // model.block_loop_gain_db
    parameter real LOOP_GAIN_20MA_DB = 70.97,        // model.block_loop_gain_20ma_db
    parameter real POLE_HZ = 1.339,                  // model.block_pole_hz
    parameter real POLE_20MA_HZ = 39.43,             // model.block_pole_20ma_hz
    parameter real OUTPUT_RESISTANCE = 0.140,        // model.block_output_resistance_ohm
    parameter real LINE_REGULATION = 3.14e-3,        // model.block_line_regulation_mv_per_v
    parameter real LINE_REGULATION_20MA = 3.35e-3,   // model.block_line_regulation_20ma_mv_per_v
    parameter real VIN_NOMINAL = 3.3,

    // board output capacitor
    parameter real C_OUT = 1e-6,
    parameter real ESR = 10e-3,

    // pass array
    parameter real R_ON = 7.01,                      // model.block_ron_ohm (core_pass.drop_current_ma)
    parameter real PG_DROP = 0.692,                  // model.block_pg_drop_v
    parameter real PG_DROP_20MA = 1.194,             // model.block_pg_drop_20ma_v

    // foldback limiter
    parameter real I_LIMIT = 47.82e-3,               // blk_limiter.i_bank_ua x blk_pass.mirror_ratio_limit
    parameter real I_SHORT = 18.87e-3,               // blk_limiter.i_pair_ua x blk_pass.mirror_ratio_short
    parameter real V_TN = 0.855,                     // model.block_vtn_v
    parameter real V_TP = 0.853,                     // model.block_vtp_v
    parameter real BLANK_TIME = 304e-6,              // model.block_blank_us (blk_limiter.blank_power_us)
    parameter real REPEAT_PERIOD = 3.883e-3,         // blk_limiter.repeat_period_ms
    parameter real REPEAT_WIDTH = 297e-6,            // blk_limiter.repeat_period_ms x repeat_duty_pct

    // supply
    parameter real QUIESCENT_CURRENT = 14.2e-6,      // model.block_iq_ua (quiescent.iq_ua)

    // test mux, pad and tester
    parameter real R_ISOLATION = 1.0056e6,           // blk_testmux.ron_fb_channel_mohm
    parameter real R_SENSE = 55.5,                   // blk_testmux.ron_sense_ohm
    parameter real R_TESTER = 100e6,
    parameter real C_ATEST = 22e-12,                 // 2 pF pad and 20 pF tester
    parameter real SENSE_FORCE = 1.0,                // tester level on ATEST in LSENSE
    parameter real SENSE_GAIN = 269.9,               // I_LIMIT over lsense.sense_limit_ua
    parameter real SENSE_RATIO = 3.598,              // lsense.sense_ratio
    parameter real SENSE_RELEASE_RATIO = 14.0,       // lsense.release_over_limit

    parameter real STEP = 20.0                       // ns
) (
    input  real vin,
    input  real vref,
    input  real iload,
    input  logic force_en,
    input  real vforce,
    input  logic en_fb, en_pg, en_sense, pass_off,
    output real vout,
    output real iout,
    output real atest,
    output logic pass_on
);

    localparam real PI = 3.14159265358979;
    localparam real LOAD_20MA = 20e-3;
    localparam real INTEGRAL_CORNER = 0.2;
    localparam real NO_LIMIT = 1e3;

    typedef enum logic [1:0] {SHORT, LIMIT, RELEASED} region_t;

    // figures the model reports
    real quiescent_current;
    real sense_current;
    real divider_current;
    real pass_gate;
    real loop_gain;
    real pole_hz;
    region_t region;
    logic blanking;
    logic power_good;
    logic mode_conflict;
    logic mode_unknown;

    // state
    real v_cap;
    real i_integral;
    real blank_left;
    real rearm_time;
    real atest_filtered;
    logic conflict_reported;

    real dt, a, v_set, v_target, i_floor, i_full, load_position, share;
    real g_loop, k_integral, i_sink, i_demand, i_ron, i_bound, error;
    real atest_target, atest_tau;
    logic held_off, forced;
    int enables;

    initial begin
        v_cap = 0.0;
        i_integral = 0.0;
        blank_left = 0.0;
        rearm_time = 0.0;
        atest_filtered = 0.0;
        conflict_reported = 1'b0;
        vout = 0.0;
        iout = 0.0;
        atest = 0.0;
        pass_on = 1'b1;
        region = SHORT;
        blanking = 1'b1;
        power_good = 1'b0;
        mode_conflict = 1'b0;
        mode_unknown = 1'b0;
        quiescent_current = 0.0;
        sense_current = 0.0;
        divider_current = 0.0;
        pass_gate = 0.0;
        loop_gain = 0.0;
        pole_hz = POLE_HZ;
    end

    always #(STEP) begin
        dt = STEP * 1e-9;
        a = dt / C_OUT;

        // mode enables, at most one expected
        mode_unknown = $isunknown({en_fb, en_pg, en_sense, pass_off});
        enables = int'(en_fb === 1'b1) + int'(en_pg === 1'b1) + int'(en_sense === 1'b1) + int'(pass_off === 1'b1);
        mode_conflict = enables > 1;
        if (mode_conflict && !conflict_reported)
            $error("ldo_model: %0d mode enables asserted at once at %0t", enables, $time);
        conflict_reported = mode_conflict;
        held_off = (pass_off === 1'b1) || (en_sense === 1'b1);
        forced = (force_en === 1'b1);
        pass_on = !held_off;

        // the limiter's detectors: VIN above VREF by a PMOS threshold, VREF above an NMOS threshold
        power_good = (vin > vref + V_TP) && (vref > V_TN);
        quiescent_current = power_good ? QUIESCENT_CURRENT : 0.0;

        // regions of the foldback limiter
        if (vout >= vin - V_TP)
            region = RELEASED;
        else if (vout >= V_TN)
            region = LIMIT;
        else
            region = SHORT;

        // start-up blanking, and the repeat while VOUT stays below V_TN
        if (!power_good || held_off) begin
            blank_left = BLANK_TIME;
            rearm_time = 0.0;
        end else if (blank_left > 0.0) begin
            blank_left = blank_left - dt;
        end else if (region == SHORT) begin
            rearm_time = rearm_time + dt;
            if (rearm_time >= REPEAT_PERIOD - REPEAT_WIDTH) begin
                blank_left = REPEAT_WIDTH;
                rearm_time = 0.0;
            end
        end else begin
            rearm_time = 0.0;
        end
        blanking = (blank_left > 0.0) && !held_off;

        if (region == RELEASED)
            i_bound = NO_LIMIT;
        else if (region == SHORT && !blanking)
            i_bound = I_SHORT;
        else
            i_bound = I_LIMIT;

        // loop gain, dominant pole and line regulation, interpolated in log of the pass current
        v_set = vref / DIVIDER_RATIO;
        i_floor = v_set / DIVIDER_RESISTANCE;
        i_full = LOAD_20MA + i_floor;
        load_position = $ln((iout > i_floor ? iout : i_floor) / i_floor) / $ln(i_full / i_floor);
        share = load_position > 1.0 ? 1.0 : load_position;
        loop_gain = 10.0 ** ((LOOP_GAIN_DB + share * (LOOP_GAIN_20MA_DB - LOOP_GAIN_DB)) / 20.0);
        pole_hz = POLE_HZ * (POLE_20MA_HZ / POLE_HZ) ** share;
        v_target = v_set * loop_gain / (1.0 + loop_gain) - OUTPUT_RESISTANCE * (iload > 0.0 ? iload : 0.0)
                   + (LINE_REGULATION + share * (LINE_REGULATION_20MA - LINE_REGULATION)) * (vin - VIN_NOMINAL);

        // crossover at loop_gain x pole_hz on the output capacitor. The integral path, with its corner a
        // fifth of the crossover, removes the static error of the proportional path quickly, so the DC
        // level is the one set by the loop gain and the output resistance.
        g_loop = 2.0 * PI * C_OUT * loop_gain * pole_hz;
        k_integral = g_loop * INTEGRAL_CORNER * 2.0 * PI * loop_gain * pole_hz;

        // The load collapses below about 50 mV, as an electronic load does, so VOUT never goes negative.
        // The pass current is solved with the new capacitor voltage (backward Euler), so the step may
        // exceed the loop's time constant.
        divider_current = vout / DIVIDER_RESISTANCE;
        i_sink = iload * $tanh((vout > 0.0 ? vout : 0.0) / 50e-3) + divider_current;
        if (forced) begin
            i_demand = g_loop * (v_target - vforce) + i_integral;
            i_ron = (vin - vforce) / R_ON;
        end else begin
            i_demand = (g_loop * (v_target - v_cap + (a + ESR) * i_sink) + i_integral) / (1.0 + g_loop * (a + ESR));
            i_ron = (vin - v_cap + (a + ESR) * i_sink) / (R_ON + a + ESR);
        end
        if (i_ron < i_bound)
            i_bound = i_ron;
        if (i_bound < 0.0)
            i_bound = 0.0;
        iout = i_demand < i_bound ? i_demand : i_bound;
        if (iout < 0.0 || held_off)
            iout = 0.0;

        // output node: 1 uF with its ESR, or held by the force source
        if (forced) begin
            v_cap = vforce;
            vout = vforce;
        end else begin
            v_cap = v_cap + a * (iout - i_sink);
            vout = v_cap + ESR * (iout - i_sink);
        end

        // integral path, held inside what the pass can deliver
        error = v_target - vout;
        i_integral = i_integral + k_integral * error * dt;
        if (i_integral > i_bound)
            i_integral = i_bound;
        if (i_integral < 0.0 || held_off)
            i_integral = 0.0;

        // pass gate: VIN less a source-gate drop interpolated in log of the pass current
        if (held_off || !power_good)
            pass_gate = vin;
        else
            pass_gate = vin - PG_DROP - (PG_DROP_20MA - PG_DROP) * load_position;
        if (pass_gate < 0.0)
            pass_gate = 0.0;

        // sense reading with the tester holding ATEST at SENSE_FORCE
        if (en_sense === 1'b1) begin
            sense_current = I_LIMIT / SENSE_GAIN;
            if (region == SHORT)
                sense_current = sense_current / SENSE_RATIO;
            else if (region == RELEASED)
                sense_current = sense_current * SENSE_RELEASE_RATIO;
        end else begin
            sense_current = 0.0;
        end

        // ATEST: FB and PG through the isolation resistor into the tester, DSRC through the sense gate.
        // With two enables at once no channel is picked.
        atest_tau = C_ATEST * R_ISOLATION * R_TESTER / (R_ISOLATION + R_TESTER);
        if (mode_conflict) begin
            atest_target = 0.0;
            atest_filtered = 0.0;
        end else if (en_fb === 1'b1) begin
            atest_target = vout * DIVIDER_RATIO * R_TESTER / (R_ISOLATION + R_TESTER);
            atest_filtered = atest_filtered + (atest_target - atest_filtered) * dt / (atest_tau + dt);
        end else if (en_pg === 1'b1) begin
            atest_target = pass_gate * R_TESTER / (R_ISOLATION + R_TESTER);
            atest_filtered = atest_filtered + (atest_target - atest_filtered) * dt / (atest_tau + dt);
        end else if (en_sense === 1'b1) begin
            atest_filtered = SENSE_FORCE - sense_current * R_SENSE;
        end else begin
            atest_filtered = 0.0;
        end
        atest = atest_filtered;
    end

endmodule
