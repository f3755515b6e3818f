"""Bit map of the d_cosim vectors of girdclk_ctrl_cosim.

A d_cosim instance lists a vector's pins from its top bit down to bit 0,
so pins() gives the names in that order for wiring the bridges.
"""

# input vector, bit of each pin
INPUTS = {
    "ref16": 0,
    "rst_n": 1,
    "standby": 2,
    "reg_clk": 3,
    "reg_en": 4,
    "reg_we": 5,
    "reg_addr0": 6,
    "reg_addr1": 7,
    "reg_addr2": 8,
    "reg_wdata0": 9,
    "reg_wdata1": 10,
    "reg_wdata2": 11,
    "reg_wdata3": 12,
    "reg_wdata4": 13,
    "reg_wdata5": 14,
    "reg_wdata6": 15,
    "reg_wdata7": 16,
    "below": 17,
    "above": 18,
    "ref_present": 19,
    "flag_up": 20,
    "flag_dn": 21,
    "host_case0": 22,
    "host_case1": 23,
    "host_case2": 24,
}

# output vector, bit of each pin
OUTPUTS = {
    "reg_rdata0": 0,
    "reg_rdata1": 1,
    "reg_rdata2": 2,
    "reg_rdata3": 3,
    "reg_rdata4": 4,
    "reg_rdata5": 5,
    "reg_rdata6": 6,
    "reg_rdata7": 7,
    "lock": 8,
    "band0": 9,
    "band1": 10,
    "band2": 11,
    "band3": 12,
    "band4": 13,
    "track0": 14,
    "track1": 15,
    "track2": 16,
    "track3": 17,
    "track4": 18,
    "track5": 19,
    "track6": 20,
    "preset_sel": 21,
    "osc_on": 22,
    "clock_on": 23,
    "run": 24,
    "freeze": 25,
    "ac_zero": 26,
    "loop_on": 27,
    "preset_on": 28,
    "helper_on": 29,
    "driver_on": 30,
    "flag_clear": 31,
}

INPUT_WIDTH = 25
OUTPUT_WIDTH = 32

# register host cases on host_case2..0: the pins drive the port, or the host reads STATUS
# every 16 reg_clk cycles after its own writes
HOST_CASES = {
    "pins": 0,
    "status": 1,
    "pump_off": 2,
    "band_set": 3,
    "recalibrate": 4,
}

# STATUS bits
STATUS = {
    "lock": 0,
    "calibration_done": 1,
    "calibration_failed": 2,
    "lock_lost": 3,
    "reference_lost": 4,
    "tracking_end": 5,
    "standby": 6,
    "busy": 7,
}

# register addresses and CTRL bits
ADDRESSES = {"CTRL": 0, "BAND_SET": 1, "STATUS": 2, "BAND": 3, "LOCK_CFG": 4, "TRACK": 5}
CTRL = {"calibrate": 0, "force_band": 1, "helper_pump_off": 2, "tracking_enable": 3, "clear_sticky": 4}


def pins(vector):
    """Pin names of a vector from its top bit down to bit 0, as a d_cosim instance lists them."""
    order = sorted(vector.items(), key=lambda item: item[1], reverse=True)
    bits = [bit for _, bit in order]
    if bits != list(range(len(vector) - 1, -1, -1)):
        raise ValueError("the vector's bits are not 0 to N-1 exactly once")
    return [name for name, _ in order]

