# Figures of the bank_wake bench on the extracted or_refbank and or_branch, as printed by
# `signoff sim signoff/or_neuron.toml bank_wake` on the layout built from the sizes of this commit; in ns.
[ss_m40]
wake_ns = 1235.1

[ff_85]
wake_ns = 1067.7
