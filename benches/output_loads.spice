* Both outputs into 50 ohm and 1 pF, each through a sensing source
VSENSEP ioutp loadp 0
RLOADP loadp 0 50
CLOADP loadp 0 1p
VSENSEN ioutn loadn 0
RLOADN loadn 0 50
CLOADN loadn 0 1p
