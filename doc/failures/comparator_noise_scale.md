# Comparator noise scaled from a DC point

The first comp_noise deck took the .noise density at a DC point with the drains 0.3 V below vdd and scaled it by the DC transconductance over the transient's, times the rise time over the gain. It read 0.148 mV at tt, 0.267 mV at ff_hot and 0.025 mV at ss_cold. The scale factor ranged from 0.0017 to 0.033 over the corners and set the result, so the figure fell six times from ff_hot to ss_cold where the thermal noise of an integrating pair changes by roughly the ratio of absolute temperatures. The deck now holds the drains and latch nodes at the levels that a 2 mV decision reaches midway through its integration window, takes the density there with no scale factor, and prints an integration-window estimate from the same transient beside it.
