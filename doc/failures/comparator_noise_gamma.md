# Integration-window noise with a textbook gamma

The integration-window estimate first used gamma = 0.8, the value between n/2 and 2n/3 for a long device in moderate inversion, and read 0.115 mV at tt, 0.57 of the .noise figure. A .noise run of one 32/1.25 nfet_01v8 with its drain current read through a shorted drain gives the kit model's drain noise as 4kT gamma gm with gamma of 1.4 at 0.1 uA (1.9 times the shot noise), 2.2 at 50 uA and 2.3 in strong inversion, measured at 100 MHz at tt. The estimate is there to predict the kit's devices, so it now reads gamma from the same model at the pair's mid-window point (1.82 at ss_cold, 2.06 at tt, 2.20 at ff_hot).
