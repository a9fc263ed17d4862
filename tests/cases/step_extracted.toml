# Figures of the step bench on the extracted or_branch and or_refbank, as printed by
# `signoff sim signoff/or_neuron.toml step` on the layout built from the sizes of this commit; in ns.
[ss_m40]
wake_ns = 1042.3
settle_9_to_7_ns = 834.18
settle_7_to_9_ns = 896.18
settle_9_to_16_ns = 245.64
settle_16_to_9_ns = 204.52
settle_0_to_9_ns = 973.57

[ff_85]
wake_ns = 742.64
settle_9_to_7_ns = 700.69
settle_7_to_9_ns = 696.8
settle_9_to_16_ns = 309.98
settle_16_to_9_ns = 286.68
settle_0_to_9_ns = 753.0
