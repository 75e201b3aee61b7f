// Time-step bound of the benches, set by a control voltage.
`include "disciplines.vams"

module step_limit(ctl);
    inout ctl;
    electrical ctl;

    parameter real fine = 5e-12 from (0:inf);    // where a peak can occur
    parameter real coarse = 100e-12 from (0:inf); // idle stretches

    // No branch is contributed, so the instance loads nothing.
    analog begin
        if (V(ctl) > 0.5)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
