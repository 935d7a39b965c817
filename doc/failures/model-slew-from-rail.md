# Model slew rate taken from a railed output

The first slew run of the model bench drove the output from 200 mV into the rail one way and then back from the rail the other way, and took the slope between +100 mV and -100 mV on each edge. At tt the falling edge gave 16.9 V/us and the rising edge 10.7 V/us. The rising edge started from outputs held near the rails with the common mode at 0.74 V, and it carried the recovery of the CMFB and the rail release, which lifted the common mode to 1.04 V during the edge. Its slope is not the slew of the first stage into the compensation.

Each edge now starts from 200 mV inside the swing, in a run of its own (benches/model/slew.sp with the sign of the step as a parameter). Both edges then give 16.9 V/us at tt, and the model's slew rate is their mean.

The figures are from the slew runs of signoff sim of signoff/rajo.toml, bench model, at tt.
