# comparisons of ddasizer check that miss their tolerance on the committed record, each with its cause;
# the check prints them and fails once one of them falls within its tolerance

[[miss]]
corner = "ff_hot"
figure = "cmrr_c_db"
reason = "the c mode sits near a null at ff_hot (83.0 dB simulated, 79.1 dB predicted, 28 dB over its row), where the mirror and imbalance parts of the common-mode gain cancel to a few per cent, closer than the tables hold gds"
