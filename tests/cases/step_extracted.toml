# Figures of the step bench on the extracted or_branch and or_refbank, as printed by
# `signoff sim signoff/or_neuron.toml step --corner CORNER` on the layout built from the sizes of this
# commit. Copied by hand from that run's output; in ns.
[ss_m40]
wake_ns = 1073.2
settle_9_to_7_ns = 820.03
settle_7_to_9_ns = 849.53
settle_9_to_16_ns = 243.51
settle_16_to_9_ns = 208.48
settle_0_to_9_ns = 924.07

[ff_85]
wake_ns = 777.81
settle_9_to_7_ns = 681.53
settle_7_to_9_ns = 668.86
settle_9_to_16_ns = 315.97
settle_16_to_9_ns = 370.93
settle_0_to_9_ns = 717.11
