Model with a leaky decision node
================================

A conductance from the decision node to its clamp was added to the model and fitted with the
free-well strikes, so that a long, low excursion would charge the node less than a short, high
one. In a development fit on the block runs of the P-sensor at ff_hot (code 5, the model bench's
block runs of revision d85ee14), started from 0.1 uS the fit drove the leak to its lower bound and
gave the model of the first free-well fit. Started from 1 uS it settled at 0.2 uS, matched the
ramps' FLAG times within 3.6 % and put both free-well strikes within 0.2 % of the trip level, but
the model then detected the held-register strike from 734 uA against 859 uA of the transistors
(14.5 % apart).

The model's own free well showed why. With the same fit, the model detected the free-well strikes
from 675 uA (100 fF) and 1038 uA (400 fF), where the transistors detect from 794 and 1188 uA. The
decision path followed the recorded excursions, so the error lay in the model's bulk response,
which no change of the decision node can correct. The leak was not kept.
