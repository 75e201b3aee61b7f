// Behavioural model of the abitx amplifier: carrier power into the load and supply current against supply, temperature and range.
`include "constants.vams"
`include "disciplines.vams"

module abitx_model(en, range_hi, vdd, vss, out);
    inout en, range_hi, vdd, vss, out;
    electrical en, range_hi, vdd, vss, out;

    // CARRIER AND LOGIC LEVELS
    parameter real f0 = 433.92e6 from (0:inf);
    parameter real r_source = 50 from (0:inf);        // output pin's source resistance
    parameter real v_width = 0.05 from (0:inf);       // softness of the logic thresholds, V

    // SWITCH STACK
    // On-resistance at 1.2 V and 27 C, with first-order supply and temperature coefficients.
    parameter real r_on_hi = 3.5 from (0:inf);        // both segments, ohm
    parameter real r_on_lo = 30 from (0:inf);         // low segment and its rppd, ohm
    parameter real kv_on_hi = -0.5;                   // per V
    parameter real kv_on_lo = -0.2;
    parameter real tc_on_hi = 3e-3;                   // per K
    parameter real tc_on_lo = 1e-3;
    parameter real v_knee_hi = 0.2;                   // supply lost to the stack's saturation, V
    parameter real v_knee_lo = 0.3;

    // LOAD NETWORK
    parameter real r_ds = 40 from (0:inf);            // class E resistance seen by the drain, ohm
    parameter real k_sw = 1.365 from (0:inf);         // loss weight of the on-resistance in class E
    parameter real eta_net = 0.8 from (0:1];          // drain to 50 ohm load

    // DRIVER, BUFFER AND BIAS
    parameter real c_drv_hi = 2e-12 from [0:inf);     // switched capacitance at the carrier, F
    parameter real c_drv_lo = 1e-12 from [0:inf);
    parameter real i_quiet = 200e-6 from [0:inf);     // standing current when enabled, A

    parameter real t_nom = 27;
    parameter real v_nom = 1.2;

    real v_supply, t_celsius, on, high;
    real r_stack_hi, r_stack_lo, r_stack, v_knee, v_eff, loss, v_peak;

    // OPERATING POINT
    (*desc="carrier power into the load", units="W"*) real p_load;
    (*desc="output stage supply current", units="A"*) real i_feed;
    (*desc="driver and buffer supply current", units="A"*) real i_chip;
    (*desc="drain efficiency"*) real drain_eff;

    analog begin
        v_supply = V(vdd, vss);
        t_celsius = $temperature - `P_CELSIUS0;

        // CONTROL PINS
        on = 0.5*(1 + tanh((V(en, vss) - 0.5*v_supply)/v_width));
        high = 0.5*(1 + tanh((V(range_hi, vss) - 0.5*v_supply)/v_width));

        // STACK IN EACH RANGE
        r_stack_hi = r_on_hi*(1 + kv_on_hi*(v_supply - v_nom))*(1 + tc_on_hi*(t_celsius - t_nom));
        r_stack_lo = r_on_lo*(1 + kv_on_lo*(v_supply - v_nom))*(1 + tc_on_lo*(t_celsius - t_nom));
        r_stack = high*r_stack_hi + (1 - high)*r_stack_lo;
        v_knee = high*v_knee_hi + (1 - high)*v_knee_lo;
        v_eff = max(v_supply - v_knee, 0);

        // CLASS E STAGE
        // An ideal stage from v_eff delivers 8/(pi^2 + 4) v_eff^2/r_ds; the on-resistance
        // divides the fundamental current, and the network passes eta_net of it to the load.
        loss = r_ds/(r_ds + k_sw*r_stack);
        v_peak = on*sqrt(2*r_source*eta_net*8/(`M_PI*`M_PI + 4)/r_ds)*v_eff*loss;
        p_load = v_peak*v_peak/(2*r_source);
        i_feed = on*8/(`M_PI*`M_PI + 4)*v_eff/r_ds*loss;
        i_chip = on*((high*c_drv_hi + (1 - high)*c_drv_lo)*f0*v_supply + i_quiet);

        drain_eff = p_load/max(v_supply*i_feed, 1e-15);

        // SUPPLY AND OUTPUT
        I(vdd, vss) <+ i_feed + i_chip;
        I(out, vss) <+ (V(out, vss) - 2*v_peak*sin(`M_TWO_PI*f0*$abstime))/r_source;
    end

endmodule
