# Spacing to the 3 um buses

Magic's full DRC of the first matched rows found ten errors "Metal2 > 3um spacing to unrelated m2 < 0.28um (met2.3b)" at the source buses.

A bus 3 um wide is wide metal, which needs 0.28 um to any other met2 rather than 0.14 um. The replica's source teeth end on the guard ring 0.26 um from the core device's source bus.

Every bus now starts 0.6 um beyond the ring instead of 0.45 um, which leaves 0.41 um to the teeth of the other device, and the replica's via to the outer met3 bus keeps 0.29 um.
