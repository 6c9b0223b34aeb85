# att6 -- a new dict as a user writes it (tests/t_14_new_dict): a 6 dB T pad.
# Dropped into variants/ of a copy of the project, `make VARIANT=att6` must
# build every view, its model fitted on the way (no committed card).
kind atten
name att6
atten_db 6.0  z0 50.0
