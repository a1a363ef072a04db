Common-gate device in triode at idle
====================================

The first comparator pulled the decision node up with a fixed load and let
the common-gate device sink it. Whenever the device could sink more than the
load, it settled in its triode region with its drain only a few tens of
millivolts above the bulk node. A strike then had to drag the drain, the
cascode and the decision node up together before the current fell, and a
10 fC strike at tt (bulk excursion above 50 mV) never set the flag.

The decision node is now held at idle by a source-follower clamp that
supplies the excess current, so the common-gate device stays saturated and
the cascode keeps its drain still. A strike first turns the clamp off and
then slews the decision node on the load current alone.
