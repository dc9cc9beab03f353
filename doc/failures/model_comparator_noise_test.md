# Comparator noise taken as input noise

The first test of the model doubled the comparator noise from 0.5 to 1 LSB input-referred and expected the SNDR to fall as it does for input noise, by 5.1 dB. The model gave 3.4 dB. Noise on the early decisions is absorbed by the correctable range, and once the noise approaches the last step's 1 u the final decisions no longer add it to the code as a Gaussian input would. A ramp over 200001 DC inputs gave a code error of 0.43 LSB rms for 0.4 LSB of comparator noise against 0.49 LSB for the same input noise, while both agree within 2 % at 0.2 LSB. The test now doubles the comparator noise from 0.1 to 0.2 LSB, the range that the comparator's own runs give, and keeps the 5.1 dB case for kT/C noise, which is input noise.
