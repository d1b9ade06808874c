* behavioural filter
r1 vcp c1top 15k
c1 c1top 0 33p
c2 vcp 0 1.6p
r3 vcp vctrl 8k
c3 vctrl 0 0.5p
