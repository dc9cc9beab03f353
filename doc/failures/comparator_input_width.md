# Comparator input pair at W = 40

Widening the input pair to W = 40 um gave one offset sample of 2.27 mV and a decision time of 8.9 ns at ss_cold, because the extra gate charge lifts the drains further at turn-on. The pair is back at W/L 32/1.25.
