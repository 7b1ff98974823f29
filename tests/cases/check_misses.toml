# comparisons of ddasizer check that miss their tolerance on the committed record, each with its cause;
# the check prints them and fails once one of them falls within its tolerance

[[miss]]
corner = "fs"
figure = "cmrr_p_db"
reason = "the p mode sits in a deep null at fs (124.2 dB simulated, 107.0 dB predicted, 69 dB over its row), where the two parts of the common-mode gain cancel almost whole; ngspice's own device values in the same nodal model give 124.2 dB, the tables hold gm of the inputs 0.9 % low there, and that 0.9 % alone moves the prediction by 5.5 dB"
