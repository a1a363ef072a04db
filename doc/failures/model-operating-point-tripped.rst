Model that flags at its operating point
=======================================

With the trip device's current added to the model's bulk node (the third attempt in the design
note Attempts at model_agreement), the P model at ff_cold raised FLAG before the strike on the held
register at every I0 (development replay of the block runs of the clean-clone sign-off run of
958485b), and the model bench stopped with "FLAG is high before the strike".

Cause: the trip device's current makes the model bistable at rest. With the decision node high,
the trip device takes up to three times i_trip from the well, which raises the excursion, which
keeps the comparator below its load and the decision node high. The operating point found that
state, since only the latch had a clear at time 0.

Fix: the fading clear of 4 exp(-t / t_power_on) that held the latch cleared at time 0 now acts on
the decision node and the trip stage as well, so the idle state is the only operating point; it
has faded within about 2 ns, before any bench moves the excursion. The P model at ff_cold then
detected the held-register strike from 450.0 uA against 456.5 uA of the transistors.
