# Step settling deck over its CPU share

The first step_settling deck ran at reltol 1e-5 with 0.1 ns steps and took 43 s of analysis at tt on the extracted ladder, more than the ladder weight run and about a third of the model bench. The settling left at the decision after the 144 move is a few ppm of the step, which is why the tolerance had been tightened. At reltol 1e-4 with 0.5 ns steps the deck read a settling fraction of -1.3e-6 against -2.0e-6 and the same summing-node capacitance of 411.8 fF, in 8.6 s. The deck now uses those settings.
