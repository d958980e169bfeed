# cal_ref: supply current drifted in transient

The cal_ref bench read 30.7 µA with the reference enabled, while a DC operating point of the same circuit gave 24.8 µA. The transient current depended on the time step and drifted slowly after the enable edge, although every node voltage matched the operating point. It is an artefact of trapezoidal integration on this divider and its MIM bypass. The cal_ref, rx_vcm and cal_cmp benches use `.options method=gear`, which gives 24.8 µA in transient.
