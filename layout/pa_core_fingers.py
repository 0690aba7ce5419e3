# pa_core finger counts

# lv fingers of each cell unit, one PCell each
UNIT_FINGERS = 35

# lv fingers of the replica's four devices from left to right, two in each replica unit
# The kit draws one length offset per device, so the replica needs as many devices as a cell side to average
# its offset as well. A 35-finger unit does not halve, so each unit holds 18 and 17, mirrored about the centre.
REPLICA_FINGERS = (18, 17, 17, 18)
