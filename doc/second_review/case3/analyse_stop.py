import numpy as np
d = np.loadtxt("rings_stop.dat", skiprows=1)
names = open("rings_stop.dat").readline().split()[1:]
t = d[:, 0]
cols = {n: d[:, j + 1] for j, n in enumerate(names)}
per, t0 = 531e-6, 2.0e-3
for kind, label, idx in (("p", "plan, en on B", range(1, 12)), ("f", "fix, B high, cm_nand2 enable", range(0, 11))):
    print(label)
    for k in range(4):
        ts = t0 + k * per / 4
        nodes = [cols[f"v({kind}{k}_{i})"] for i in idx]
        after = t > ts
        last = 0.0
        edges = 0
        for v in nodes:
            s = (v > 0.2).astype(int)
            ch = np.nonzero(np.diff(s) != 0)[0]
            ch = ch[t[ch] > ts]
            edges += len(ch)
            if len(ch):
                last = max(last, t[ch[-1]])
        final = "".join("1" if v[-1] > 0.2 else "0" for v in nodes)
        xor_final = final if kind == "p" else final[1:]
        low = xor_final.count("0")
        settle = (last - ts) * 1e6 if last else 0.0
        print(f"  stop {k}/4 period: edges after stop {edges}, last edge {settle:.0f} us after stop, "
              f"final nodes {final}, XOR2 stages low {low}, min/max final V {min(v[-1] for v in nodes)*1e3:.1f}/{max(v[-1] for v in nodes)*1e3:.1f} mV")
