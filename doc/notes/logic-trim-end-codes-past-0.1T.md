# logic: manual TRIM at +31 puts REF more than 0.1 T ahead

Case `trim_ends_hold` trips 494 model assertions, all while the manual code is +31 in ACQUIRE (logic
bench, tt parameters, 39.0 to 43.9 us): pulses of 39.3 to 40.0% of the period, and REF 144 to 155 ps
ahead of x3's own edge, over 0.1 T (144 ps at N = 14). The logic does what the registers ask here.

The trim DAC's full scale is too wide for the output's pulse rule on the fast side. At this band a
step moves the lock error by about 3.3 ps (86 ps over 26 codes in case `untrimmed_lead`), so +31
moves it by about 100 ps, and the model's part already sits at +42 ps at code 0 from the pump's idle
current. The sum lands just past 0.1 T. The mend belongs to the pump (a narrower positive range, or
the parked leg sized so that the idle offset is near zero), not to the logic or the bench.
