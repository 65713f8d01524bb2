# Design failures

Each entry gives what failed, the run that showed it, the cause and the fix.

## Bit cell read margin sigma over budget

The first-cut cell (pull-down 1.0/0.15, access 0.5/0.15, pull-up 0.42/0.5)
gave a read SNM sigma of 18.2 mV at sf_hot and 18.8 mV at fs_cold in the
butterfly bench (schematic, 40 samples, 1.62 V), against the 15 mV budget. The
means were fine (264 mV at sf_hot, write margin about 720 mV). The cause was
the threshold sigma of the minimum-length devices: 51.6 mV for the 0.5/0.15
access device and 20.8 mV for the 1.0/0.15 pull-down (40-sample runs at tt).
Both were moved to L = 0.25 (access 0.8/0.25, pull-down 2.0/0.25), which brings
their threshold sigma to 15.8 mV and 7.3 mV and the read SNM sigma to about
6 mV at every corner.
