# tg: minimum channel length misses Ron at ss_cold

What failed: a tg with L = 0.13u and Wn/Wp = 4u/8u had Ron max 13.1 kohm over 0.35-0.85 V at ss_cold
1.08 V (limit 10 kohm); 2u/4u gave 32 kohm (scratch sizing sweep, dev_clk, schematic devices).
Cause: at 0.13u the SG13G2 lv threshold is higher than at 0.2-0.4u, and at mid-supply both devices sit
near threshold, so Ron grows steeply with it.
Fix: L = 0.3u (Wn 3u, Wp 4u): 6.3 kohm at ss_cold. Leakage at ff_hot is junction-dominated and barely
changed with L (35 pA).
A first L = 0.3u pick of Wn 2u / Wp 5u put 1.7 fC on 1 pF at opening (PMOS overlap dominates);
Wn 3u / Wp 4u cancels to 0.1-0.5 fC across corners at the same Ron.
