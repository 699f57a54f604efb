# Comparator firing kick turned into a 2 mV error

**What failed.** The REF plate switches have different on-resistance at 0.43 V and 0.17 V, so the kick of the firing tail became differential; a slow delay edge also let the tail fire while the switches were still on.

**Fix.** The REF switches open before the tail fires, 5 pF holds each plate, dummy switches absorb the switch charge, and two inverters sharpen the delayed edge.
