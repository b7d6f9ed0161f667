"""Measured tables of the tests (not a test): the trim and the path-offset DAC at tt, as model/measure.py read them."""

# The strongarm's trim (input-referred threshold, mV, codes -31..31: the resistor trim with its far ends set each
# precharge, measured under the lane's clock, `signoff sim signoff/akitap.toml model --corner tt`, 2026-12-22) and
# the summer's path-offset DAC (mV at the summer's output, codes 0..63; the negative codes mirror them within 2 uV;
# `signoff sim build/hB/hB_model.toml model --corner tt`, a private configuration holding the model bench,
# 2026-12-21; the run of 2026-12-22 gave the same table), as model/measure.py measured them at tt.
TRIM_TT_MV = [
    -111.2150, -105.5137, -101.9438, -96.6462, -95.6788, -90.5005, -86.9938, -82.4205, -78.4017, -73.8381,
    -70.4549, -66.2822, -64.6078, -60.5353, -57.2472, -53.4771, -49.1719, -45.0198, -41.8047, -37.9482,
    -36.2266, -32.4387, -29.2849, -25.7231, -21.3981, -17.7659, -14.6614, -11.2008, -9.2645, -5.8101,
    -2.7180, 0.7160, 4.1130, 7.2239, 10.6034, 12.6473, 16.0292, 19.1515, 22.7101, 27.2271,
    30.7084, 33.8812, 37.5964, 39.4243, 43.2073, 46.4423, 50.5311, 55.1179, 58.8068, 62.1175,
    66.1156, 67.9041, 72.0026, 75.4099, 79.9159, 84.1220, 88.6319, 92.1697, 97.1453, 98.3656,
    103.5070, 107.2071, 112.8663]
PO_TT_MV = [
    0.0009, -2.3013, -4.5943, -6.8777, -9.1518, -11.4161, -13.6708, -15.9155, -18.1506, -20.3753,
    -22.5900, -24.7944, -26.9886, -29.1723, -31.3455, -33.5081, -35.6603, -37.8015, -39.9320, -42.0515,
    -44.1603, -46.2579, -48.3445, -50.4200, -52.4846, -54.5377, -56.5797, -58.6104, -60.6300, -62.6380,
    -64.6348, -66.6202, -68.5945, -70.5571, -72.5084, -74.4483, -76.3768, -78.2939, -80.1996, -82.0938,
    -83.9769, -85.8485, -87.7087, -89.5576, -91.3953, -93.2216, -95.0368, -96.8406, -98.6336, -100.4150,
    -102.1860, -103.9450, -105.6940, -107.4310, -109.1580, -110.8730, -112.5780, -114.2720, -115.9550,
    -117.6280, -119.2900, -120.9410, -122.5820, -124.2130]
TH_LSB_TT = 2.4374e-3       # the threshold DAC's V a code in the same run


def tt_tables():
    """(po_v, trim_v) of the measured tt run above, in V."""
    trim = {c: v * 1e-3 for c, v in zip(range(-31, 32), TRIM_TT_MV)}
    po = {c: v * 1e-3 for c, v in enumerate(PO_TT_MV)}
    po.update({-c: -v * 1e-3 for c, v in enumerate(PO_TT_MV) if c > 0})
    return po, trim
