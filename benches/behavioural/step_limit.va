// Transient step cap
// It carries no current. The step is held to ramp until settle, to hold until start and to run
// after it, so a deck can power up in long steps and still take its own sequence in short ones.
`include "disciplines.vams"

module step_limit(p);
    inout p;
    electrical p;
    parameter real settle = 1e-6 from [0:inf);
    parameter real start = 1e-6 from [0:inf);
    parameter real ramp = 1e-9 from (0:inf);
    parameter real hold = 1e-9 from (0:inf);
    parameter real run = 1e-12 from (0:inf);

    analog begin
        I(p) <+ 0;
        if ($abstime >= start)
            $bound_step(run);
        else if ($abstime >= settle)
            $bound_step(hold);
        else
            $bound_step(ramp);
    end
endmodule
