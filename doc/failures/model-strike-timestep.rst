Model strike that stops on a time step
======================================

In the temperature sweep of the model bench (``make temp-sweep`` on revision 6967390), the run at
the ff process corner and 27 C stopped: the N model's first strike on the held register ended with
"Timestep too small" 0.24 ns into the run, and the bench gave no figure. Every sign-off corner and
the other 13 temperatures ran.

Cause, in part: the run completes with the return gate's time constant at 1 ns in place of the
fitted 60 ns (the upper bound of the fit), or with v_gate at 9 V, and it completes without the
fading clear on the decision node and the trip stage, but then FLAG is high before the strike (the
failure note Model that flags at its operating point). Tighter tolerances (abstol 1e-11, reltol
1e-4, gmin 1e-11) make ngspice take steps too small to finish within 100 s, and Gear of order 2,
trapezoidal integration, or scaling the gate and replica states' equations to 1 uA per volt do not
help. Which term makes the Jacobian ill-conditioned was not found.

Fix: not found. The datasheet's temperature table and plot leave ff at 27 C out and say so. A
time-independent way to make the idle state the only operating point would remove the fading
clear from the decision node and the trip stage, and is the next thing to try.
