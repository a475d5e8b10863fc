* Inspilo reference input as the datasheet specifies it

* PTAT source, 1.00 uA at 27 C, from a quiet 3.3 V rail: a 1 V PTAT level across a resistor whose
* linear coefficient makes it proportional to absolute temperature drives a linear VCCS, because a
* behavioural source here stalled ngspice's operating point and transients at node IREF
iptat 0 ptat dc 1m
rptat ptat 0 1k tc1={1/300.15}
vquiet quiet 0 dc 3.3
gref quiet IREF ptat 0 {iref27}

* least output resistance the datasheet allows, returning to the source's own quiet rail
rref quiet IREF 1g
cref IREF 0 1p
