# Integration-window noise with a textbook gamma

The integration-window estimate first used gamma = 0.8, the value between n/2 and 2n/3 for a long device in moderate inversion, and read 0.115 mV at tt where .noise at the same mid-window point reads 0.162 mV. A one-device deck at tt, with the drain current of a 32/1.25 nfet_01v8 read through a shorted drain at 100 MHz, gives the kit model's drain noise as 4kT gamma gm with gamma of 1.4 at 0.1 uA (1.9 times the shot noise), 2.2 at 50 uA and 2.4 at 550 uA. The estimate is there to predict the kit's devices, so comp_noise now reads gamma from the same model at the pair's mid-window point and prints it (1.82 at ss_cold, 2.06 at tt, 2.20 at ff_hot).
