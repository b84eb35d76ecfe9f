# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## LO too large at the quad bases

With the planned 100 Ohm polyphase sections the LO at the quad bases came out at 269 mV differential peak at typical, above the 200 to 250 mV window that protects the bottom quad's Vce. The filter's real input impedance is about 35 - j34 Ohm, so more of the generator's power reaches the bases than the plan assumed. The sections were cut to 75 Ohm with the capacitors scaled to keep the poles at 2.2 and 3.1 GHz, which gives 224 to 228 mV at all three corners.

## Reference diode over 1.5 V with a beta helper

A beta helper on the bias mirror would have put the reference transistor's Vce at two Vbe, 1.6 V at typical and 1.74 V at -40 C, over the 1.5 V limit. The reference is a plain diode-connected unit instead, and the iref pin reaches the base line through a 1 kOhm rppd, since a subcircuit cannot give one net two port names.

## Q11 and Q12 close to the Vce floor at fast_hot

With the planned dVa of 0.42 V, Q11 and Q12 bottomed at 0.348 V at fast_hot (core with the real bias and LO path, 3.45 V, bcs passives). The tap drop is iref times rppd, so it is 9% low at bcs and the quad's larger Vbe at 250 uA eats the rest. RA was raised from 3.36 to 3.68 kOhm for a dVa of 0.46 V.
