# Carried figures of the hand-written run in carried_run

[tt]
temp = 27
vdd = 1.2
outer_low_mv = -173.438
outer_high_mv = 173.565
outer_run = "hand-written lane log at tt: p1_lo and p1_hi"
untrimmed_mv = 40.0
untrimmed_run = "hand-written offset logs at tt, 3 samples: sample 1"
