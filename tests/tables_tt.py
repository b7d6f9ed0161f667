"""Measured tables of the tests (not a test): the trim and the path-offset DAC at tt, as model/measure.py read them."""

# The strongarm's trim (input-referred threshold, mV, codes -31..31; the resistor trim, measured by
# `signoff sim build/hE/hE_model.toml model --corner tt`) and the summer's path-offset DAC (mV at the summer's
# output, codes 0..63; the negative codes mirror them within 2 uV; `signoff sim build/hB/hB_model.toml model
# --corner tt`) as model/measure.py measured them at tt (private configurations holding the model bench,
# 2026-12-21).
TRIM_TT_MV = [
    -98.1425, -93.8451, -90.5819, -86.6072, -84.9432, -81.0415, -77.8679, -74.2075, -70.4394, -66.7785,
    -63.6813, -60.2102, -58.3108, -54.8808, -51.8347, -48.5334, -44.7759, -41.2924, -38.3086, -34.9469,
    -33.1219, -29.7839, -26.8332, -23.5554, -19.9236, -16.6425, -13.7274, -10.4791, -8.6548, -5.4095,
    -2.5052, 0.8842, 4.1801, 7.1018, 10.2471, 12.2039, 15.3505, 18.2839, 21.4715, 25.3191,
    28.4964, 31.4667, 34.7129, 36.6649, 39.9353, 42.9390, 46.3389, 50.3960, 53.6091, 56.6778,
    60.0148, 62.0490, 65.4251, 68.5461, 72.1250, 76.1053, 79.6781, 82.8780, 86.7029, 88.4903,
    92.3948, 95.6872, 99.9169]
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
