// Behavioural model of the abitx amplifier: carrier power into the load and supply current against supply, stage feed, temperature and range.
`include "constants.vams"
`include "disciplines.vams"

module abitx_model(en, range_hi, vdd, feed, vss, out);
    inout en, range_hi, vdd, feed, vss, out;
    electrical en, range_hi, vdd, feed, vss, out;

    // CARRIER AND LOGIC LEVELS
    parameter real f0 = 433.92e6 from (0:inf);
    parameter real r_source = 50 from (0:inf);        // output pin's source resistance
    parameter real v_width = 0.05 from (0:inf);       // softness of the logic thresholds, V

    // SWITCH STACK
    // Defaults are tb_model's fit at the typical corner. On-resistance is given at 1.2 V and
    // 27 C, with first-order supply and temperature coefficients.
    parameter real r_on_hi = 3.436 from (0:inf);      // both segments, ohm
    parameter real r_on_lo = 36.87 from (0:inf);      // low segment with its rppd, ohm
    parameter real kv_on_hi = -0.5316;                // per V
    parameter real kv_on_lo = -0.1905;
    parameter real tc_on_hi = 2.673e-3;               // per K
    parameter real tc_on_lo = 5.777e-4;
    parameter real v_knee_hi = 0.1406;                // fitted knee of the supply law, V; negative where
    parameter real v_knee_lo = -0.0158;               // the power rises faster than the square law

    // LOAD NETWORK
    parameter real r_ds = 41.08 from (0:inf);         // class E resistance seen by the drain, ohm
    parameter real k_sw = 2.797 from (0:inf);         // loss weight of the on-resistance
    parameter real eta_net = 0.8935 from (0:1];       // drain to 50 ohm load

    // DRIVER AND BUFFER
    parameter real c_drv_hi = 8.083e-12 from [0:inf); // switched capacitance, F
    parameter real c_drv_lo = 7.512e-12 from [0:inf);
    parameter real v_rail = 0.649 from [0:inf);       // supply at which the fitted driver current ends, V

    parameter real t_nom = 27;
    parameter real v_nom = 1.2;

    real v_supply, v_feed, t_celsius, on, high;
    real r_stack_hi, r_stack_lo, r_stack, v_knee, v_eff, loss, v_peak;

    // OPERATING POINT
    (*desc="carrier power into the load", units="W"*) real p_load;
    (*desc="output stage feed current", units="A"*) real i_feed;
    (*desc="driver and buffer supply current", units="A"*) real i_chip;
    (*desc="drain efficiency"*) real drain_eff;

    analog begin
        v_supply = V(vdd, vss);
        v_feed = V(feed, vss);
        t_celsius = $temperature - `P_CELSIUS0;

        // CONTROL PINS
        on = 0.5*(1 + tanh((V(en, vss) - 0.5*v_supply)/v_width));
        high = 0.5*(1 + tanh((V(range_hi, vss) - 0.5*v_supply)/v_width));

        // STACK IN EACH RANGE
        r_stack_hi = r_on_hi*(1 + kv_on_hi*(v_supply - v_nom))*(1 + tc_on_hi*(t_celsius - t_nom));
        r_stack_lo = r_on_lo*(1 + kv_on_lo*(v_supply - v_nom))*(1 + tc_on_lo*(t_celsius - t_nom));
        r_stack = high*r_stack_hi + (1 - high)*r_stack_lo;
        v_knee = high*v_knee_hi + (1 - high)*v_knee_lo;
        v_eff = max(v_feed - v_knee, 0);

        // CLASS E STAGE
        // The stage runs from its feed, which the ramp block takes from zero to the supply,
        // while the switches' gate drive and the driver stay on vdd. An ideal stage from v_eff delivers 8/(pi^2 + 4) v_eff^2/r_ds; the on-resistance
        // divides the fundamental current, and the network passes eta_net of it to the load.
        loss = r_ds/(r_ds + k_sw*r_stack);
        v_peak = on*sqrt(2*r_source*eta_net*8/(`M_PI*`M_PI + 4)/r_ds)*v_eff*loss;
        p_load = v_peak*v_peak/(2*r_source);
        i_feed = on*8/(`M_PI*`M_PI + 4)*v_eff/r_ds*loss;
        i_chip = on*(high*c_drv_hi + (1 - high)*c_drv_lo)*f0*max(v_supply - v_rail, 0);

        drain_eff = p_load/max(v_feed*i_feed, 1e-15);

        // SUPPLY AND OUTPUT
        I(feed, vss) <+ i_feed;
        I(vdd, vss) <+ i_chip;
        I(out, vss) <+ (V(out, vss) - 2*v_peak*sin(`M_TWO_PI*f0*$abstime))/r_source;
    end

endmodule
