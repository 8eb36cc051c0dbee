// felrefwake behavioural model
`include "constants.vams"
`include "disciplines.vams"

module felrefwake(vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vref);
    inout vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vref;
    electrical vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vref;

    // Internal states, each a node whose voltage obeys ddt(V) = rate. The on-time is kept in
    // microseconds so that every state sits near a volt.
    electrical on_time, vtop, vbuffer;
    electrical buffer_lag1, buffer_lag2, buffer_lag3, buffer_lag4;

    // logic inputs and power-down clamps
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real clamp_time = 10e-9 from (0:inf);
    parameter real clamp_ohms = 1e3 from (0:inf);

    // bias generator, en to 1 % of the branch current
    parameter real bias_start = 0.4e-6 from (0:inf);

    // core start-up, its release and the slew of vtop while it pulls
    parameter real release_time = 2.3e-6 from (0:inf);
    parameter real vtop_release = 0.8 from (0:inf);
    parameter real pull_slew = 2e6 from (0:inf);
    parameter real vtop_final = 1.235 from (0:inf);
    parameter real vtrim_final = 1.166 from (0:inf);

    // core after the release, as seen at the selected tap
    parameter real core_tau = 0.3e-6 from (0:inf);

    // buffer loop, from its loop gain
    parameter real buffer_ugf = 5e6 from (0:inf);
    parameter real buffer_pm = 69 from (0:90);
    parameter real output_ohms = 1 from (0:inf);

    // supply current less the load, enabled and asleep
    parameter real idd_on = 60e-6 from [0:inf);
    parameter real idd_sleep = 3e-9 from [0:inf);

    real state_farads, step_time, awake, time_on, bias, onset, pulling, released;
    real buffer_gain, buffer_lag, code, tap, vsel, drive, source, sink;

    analog function real logic;
        input level, supply, width;
        real level, supply, width;
        logic = 0.5 * (1 + tanh((level - 0.5 * supply) / width));
    endfunction

    analog begin
        state_farads = 1e-12;
        step_time = 10e-9;

        // enable, a logic level at half the supply
        awake = logic(V(en, vss), V(vdd, vss), logic_width);

        // time since en rose, reset by the power-down clamps
        // Leak the timer away over 1 s, so that an operating point with en high has a solution.
        I(on_time) <+ state_farads * ddt(V(on_time));
        I(on_time) <+ -state_farads * (awake * 1e6 - (1 - awake) * V(on_time) / clamp_time - V(on_time));
        time_on = max(V(on_time), 0) * 1e-6;

        // bias current, a first-order rise that is within 1 % at bias_start
        bias = 1 - exp(-ln(100) * time_on / bias_start);

        // start-up pulls vtop up at its slew until it lets go at vtop_release
        onset = release_time - vtop_release / pull_slew;
        released = 0.5 * (1 + tanh((time_on - release_time) / step_time));
        pulling = 0.5 * (1 + tanh((time_on - onset) / step_time)) * (1 - released);

        // core approaching its final value after the release
        // One time constant from the core_start bench stands for the loop, the sense taps and the
        // trim tree together, so that the selected tap settles when the block's own does.
        I(vtop) <+ state_farads * ddt(V(vtop));
        I(vtop) <+ -state_farads * (awake * (pulling * pull_slew + released * (vtop_final - V(vtop)) / core_tau)
                                    - (1 - awake) * V(vtop) / clamp_time);

        // trim code, each pin a logic level at half the supply
        code = 32 * logic(V(trim5, vss), V(vdd, vss), logic_width) + 16 * logic(V(trim4, vss), V(vdd, vss), logic_width)
             + 8 * logic(V(trim3, vss), V(vdd, vss), logic_width) + 4 * logic(V(trim2, vss), V(vdd, vss), logic_width)
             + 2 * logic(V(trim1, vss), V(vdd, vss), logic_width) + logic(V(trim0, vss), V(vdd, vss), logic_width);

        // divider and the selected tap of the 64-unit string from vtrim to vtop
        tap = (vtrim_final + code / 64 * (vtop_final - vtrim_final)) / vtop_final;
        vsel = V(vtop) * tap;

        // buffer in unity gain, an integrator with its excess phase as a delay of four lags, once its bias is up
        buffer_gain = 2 * `M_PI * buffer_ugf;
        buffer_lag = (90 - buffer_pm) / (360 * buffer_ugf) / 4;
        I(buffer_lag1) <+ state_farads * ddt(V(buffer_lag1));
        I(buffer_lag1) <+ -state_farads * (bias * (vsel - V(vbuffer)) - V(buffer_lag1)) / buffer_lag;
        I(buffer_lag2) <+ state_farads * ddt(V(buffer_lag2));
        I(buffer_lag2) <+ -state_farads * (V(buffer_lag1) - V(buffer_lag2)) / buffer_lag;
        I(buffer_lag3) <+ state_farads * ddt(V(buffer_lag3));
        I(buffer_lag3) <+ -state_farads * (V(buffer_lag2) - V(buffer_lag3)) / buffer_lag;
        I(buffer_lag4) <+ state_farads * ddt(V(buffer_lag4));
        I(buffer_lag4) <+ -state_farads * (V(buffer_lag3) - V(buffer_lag4)) / buffer_lag;
        I(vbuffer) <+ state_farads * ddt(V(vbuffer));
        I(vbuffer) <+ -state_farads * (awake * buffer_gain * V(buffer_lag4) - (1 - awake) * V(vbuffer) / clamp_time);

        // output stage, sourcing from vdd and sinking to vss, pulled down while asleep
        drive = awake * (V(vbuffer) - V(vref, vss)) / output_ohms - (1 - awake) * V(vref, vss) / clamp_ohms;
        source = 0.5 * (drive + sqrt(drive * drive + 1e-18));
        sink = 0.5 * (sqrt(drive * drive + 1e-18) - drive);
        I(vdd, vref) <+ source;
        I(vref, vss) <+ sink;

        // own supply current, following the bias
        I(vdd, vss) <+ idd_sleep + (idd_on - idd_sleep) * awake * bias;
    end
endmodule
