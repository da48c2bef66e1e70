`include "constants.vams"
`include "disciplines.vams"

module malsen(avdd, avss, vsense, vref, en, range, vout, bod, por_n);
    inout avdd, avss, vsense, vref, en, range, vout, bod, por_n;
    electrical avdd, avss, vsense, vref, en, range, vout, bod, por_n;
    electrical div, stage1, stage2, decision, delay, ready, held, reset_state, reset_delay;

    // defaults are the tt figures of the model bench

    // divider
    parameter real r_string = 199.66e3 from (0:inf);
    parameter real ratio_half = 0.5 from (0:1);
    parameter real ratio_quarter = 0.25 from (0:1);
    parameter real c_div = 0.263e-12 from [0:inf);

    // buffer
    parameter real offset = 0.201e-3;
    parameter real gain = 5721.0 from (1:inf);
    parameter real gbw = 5.097e6 from (0:inf);
    parameter real pole2 = 14.11e6 from (0:inf);
    parameter real slew_rate = 3.218e6 from (0:inf);
    parameter real vout_min = 0.003;
    parameter real vout_max = 1.8;
    parameter real r_out = 10.0 from (0:inf);

    // comparator, trips at div with vref at vref_trips
    parameter real trip_rise = 0.4087;
    parameter real trip_fall = 0.3908;
    parameter real vref_trips = 0.4;
    parameter real comp_tau = 20.0e-9 from (0:inf);

    // ready and flag
    parameter real ready_delay = 1.992e-6 from (0:inf);
    parameter real avdd_headroom = 1.23 from (0:inf);
    parameter real r_bod = 1.0e3 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    // supply
    parameter real avdd_valid = 1.059 from (0:inf);
    // typed at the middle of the collapse detector's 0.6 to 1.1 V window
    parameter real avdd_clear = 0.85 from (0:inf);
    parameter real idd_on = 59.48e-6 from [0:inf);
    parameter real idd_off = 0.318e-6 from [0:inf);

    // power-on reset, thresholds on avdd with vref at vref_trips
    parameter real por_rise = 1.6004 from (0:inf);
    parameter real por_fall = 1.5481 from (0:inf);
    parameter real por_delay = 18.13e-6 from (0:inf);
    parameter real por_presence = 0.1875 from (0:1);

    // state nodes are voltages across a unit conductance
    localparam real g_unit = 1.0e-6;
    localparam real clamp_width = 0.01;
    localparam real fold_gain = 2.0;
    localparam real latch_gain = 40.0;
    localparam real latch_feedback = 40.0;
    localparam real ready_tau = 10.0e-9;
    localparam real reset_tau = 10.0e-9;
    localparam real clear_ratio = 100.0;
    localparam real presence_width = 0.002;

    real vdd, alive, valid, enabled, quarter, ratio, r_tap;
    real c1, i_max, error, drive, limited, upper, lower;
    real fold, hysteresis, slope, centre, target;
    real room, track, charge, set_point, latch_level, high, follow;
    real scale, present, armed, released;

    analog begin
        vdd = V(avdd, avss);

        // supply detectors
        // Below avdd_clear the decode reads both inputs low and the latches clear,
        // and below avdd_valid the bias has not started, so the buffer is off.
        alive = 1.0/(1.0 + exp(-(vdd - avdd_clear)/logic_width));
        valid = 1.0/(1.0 + exp(-(vdd - avdd_valid)/logic_width));
        enabled = alive*0.5*(1.0 + tanh((V(en, avss) - 0.5*vdd)/logic_width));
        quarter = alive*0.5*(1.0 + tanh((V(range, avss) - 0.5*vdd)/logic_width));
        I(avdd, avss) <+ alive*idd_off + valid*enabled*(idd_on - idd_off);

        // string and selected tap
        // The tap is a thevenin source, because the range gates feed MOS gates only.
        I(vsense, avss) <+ V(vsense, avss)/r_string;
        ratio = ratio_half + (ratio_quarter - ratio_half)*quarter;
        r_tap = r_string*ratio*(1.0 - ratio);
        I(div, avss) <+ (V(div, avss) - ratio*V(vsense, avss))/r_tap + c_div*ddt(V(div, avss));

        // buffer, dominant pole with a slew-limited drive
        c1 = g_unit*gain/(`M_TWO_PI*gbw);
        i_max = slew_rate*c1;
        error = V(div, avss) + offset - V(vout, avss);
        drive = valid*enabled*i_max*tanh(g_unit*gain*error/i_max);
        I(stage1, avss) <+ g_unit*V(stage1, avss) + c1*ddt(V(stage1, avss)) - drive;

        // output limits, soft so that the transfer stays linear inside them
        upper = (V(stage1, avss) - vout_max)/clamp_width;
        lower = (vout_min - V(stage1, avss))/clamp_width;
        limited = V(stage1, avss);
        if (upper > 40.0)
            limited = limited - clamp_width*upper;
        else
            limited = limited - clamp_width*ln(1.0 + exp(upper));
        if (lower > 40.0)
            limited = limited + clamp_width*lower;
        else
            limited = limited + clamp_width*ln(1.0 + exp(lower));

        // second pole and output, pulled to avss with en low
        I(stage2, avss) <+ g_unit*(V(stage2, avss) - limited) + g_unit/(`M_TWO_PI*pole2)*ddt(V(stage2, avss));
        I(vout, avss) <+ (V(vout, avss) - valid*enabled*V(stage2, avss))/r_out;

        // comparator state, +1 with div below the trips
        // The state folds where fold_gain*(1 - state^2) reaches 1, and slope puts
        // those folds on the two trips.
        fold = sqrt(1.0 - 1.0/fold_gain);
        hysteresis = max(trip_rise - trip_fall, 1.0e-4);
        slope = 2.0*(fold_gain*fold - 0.5*ln((1.0 + fold)/(1.0 - fold)))/hysteresis;
        centre = 0.5*(trip_rise + trip_fall) + V(vref, avss) - vref_trips;
        target = tanh(slope*(centre - V(div, avss)) + fold_gain*V(decision, avss));
        I(decision, avss) <+ g_unit*(V(decision, avss) - target) + g_unit*comp_tau*ddt(V(decision, avss));

        // ready delay, charged while en is high with headroom, emptied at once otherwise
        // The delay node crosses 0.5 after ready_delay.
        room = enabled/(1.0 + exp(-(vdd - avdd_headroom)/logic_width));
        charge = room*(1.0 - V(delay, avss)) - (1.0 - room)*V(delay, avss)*clear_ratio;
        I(delay, avss) <+ g_unit*ready_delay/ln(2.0)*ddt(V(delay, avss)) - g_unit*charge;
        track = 1.0/(1.0 + exp(-latch_gain*(V(delay, avss) - 0.5)));

        // ready latch, set by the delay and held through a sag until en falls or avdd collapses
        // set_point moves the latch's fold onto a delay node of 0.5.
        latch_level = 0.5*(1.0 - sqrt(1.0 - 4.0/latch_feedback));
        set_point = 0.5 - (ln(latch_level/(1.0 - latch_level)) - latch_feedback*latch_level)/latch_gain;
        target = enabled/(1.0 + exp(-latch_gain*(V(delay, avss) - set_point) - latch_feedback*V(ready, avss)));
        I(ready, avss) <+ g_unit*(V(ready, avss) - target) + g_unit*ready_tau*ddt(V(ready, avss));

        // decision latch, follows the comparator only while the delay has run
        // The small floor keeps the node defined at dc, and leaks with a 20 ms time constant.
        high = 0.5*(1.0 + V(decision, avss));
        follow = track + 1.0e-6;
        I(held, avss) <+ g_unit*follow*(V(held, avss) - high) + g_unit*clear_ratio*(1.0 - alive)*V(held, avss)
            + g_unit*comp_tau*ddt(V(held, avss));

        // flag
        I(bod, avss) <+ (V(bod, avss) - vdd*enabled*V(ready, avss)*V(held, avss))/r_bod;

        // reset comparator, +1 with avdd above the thresholds, which follow vref as 4 x vref does
        scale = V(vref, avss)/vref_trips;
        hysteresis = max((por_rise - por_fall)*scale, 1.0e-4);
        slope = 2.0*(fold_gain*fold - 0.5*ln((1.0 + fold)/(1.0 - fold)))/hysteresis;
        centre = 0.5*(por_rise + por_fall)*scale;
        target = tanh(slope*(vdd - centre) + fold_gain*V(reset_state, avss));
        I(reset_state, avss) <+ g_unit*(V(reset_state, avss) - target)
            + g_unit*reset_tau*ddt(V(reset_state, avss));

        // release delay, charged while avdd is above with vref present, emptied at once otherwise
        // and held empty below avdd_clear
        // The presence check is sharper than the logic, because a valid vref clears
        // it by only 44 mV at 1.9 V.
        present = 1.0/(1.0 + exp(-(V(vref, avss) - por_presence*vdd)/presence_width));
        armed = alive*present/(1.0 + exp(-latch_gain*V(reset_state, avss)));
        charge = armed*(1.0 - V(reset_delay, avss)) - (1.0 - armed)*V(reset_delay, avss)*clear_ratio;
        I(reset_delay, avss) <+ g_unit*por_delay/ln(2.0)*ddt(V(reset_delay, avss)) - g_unit*charge;
        released = 1.0/(1.0 + exp(-latch_gain*(V(reset_delay, avss) - 0.5)));
        I(por_n, avss) <+ (V(por_n, avss) - vdd*released)/r_bod;
    end
endmodule
