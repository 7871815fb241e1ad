"""Extracted VGA with the drawn wiring of its DC-carrying signal and bias nets lumped at 125 C."""
import sys
renamed = {
    'XM1': {'SP': 'SP_P', 'OUTN': 'OUTN_P'}, 'XM2': {'SN': 'SN_P', 'OUTP': 'OUTP_P'},
    'XM3': {'SP': 'SP_T'}, 'XM4': {'SN': 'SN_T'},
    'XM5': {'SP': 'SP_S', 'NS': 'NS_5'}, 'XM6': {'SN': 'SN_S'}, 'XM7': {'SN': 'SN_S'}, 'XM8': {'SN': 'SN_S'},
    'XM13': {'OUTP': 'OUTP_B'}, 'XM14': {'OUTN': 'OUTN_B'}, 'XM26': {'VR': 'VR_S'},
}
by_shape = {
    ('rsil', '42.5u'): {'SP': 'SP_R', 'N1': 'N1_R'}, ('rsil', '97u'): {'N1': 'N1_R', 'N2': 'N2_R'},
    ('rsil', '74.48u'): {'N2': 'N2_R', 'SN': 'SN_R'},
    ('rppd', '17.8u'): {'OUTP': 'OUTP_L', 'OUTN': 'OUTN_L'}, ('rppd', '7.5u'): {'VCM': 'VCM_R', 'VR': 'VR_R'},
}
wires = [  # a b ohm at 125 C
    ('SP_P', 'SP', 1.72), ('SP', 'SP_S', 1.67), ('SP_T', 'SP', 0.63), ('SP_R', 'SP', 70),
    ('SN_P', 'SN', 1.81), ('SN', 'SN_S', 1.55), ('SN_T', 'SN', 0.63), ('SN_R', 'SN', 63),
    ('NS_5', 'NS', 1.65), ('N1_R', 'N1', 50), ('N2_R', 'N2', 105),
    ('OUTP_P', 'OUTP_X', 1.74), ('OUTP_X', 'OUTP_B', 1.97), ('OUTP_B', 'OUTP_D', 0.77), ('OUTP_D', 'OUTP', 3.83),
    ('OUTP_L', 'OUTP', 5.72),
    ('OUTN_P', 'OUTN_X', 1.74), ('OUTN_X', 'OUTN_B', 1.97), ('OUTN_B', 'OUTN_D', 0.77), ('OUTN_D', 'OUTN', 3.83),
    ('OUTN_L', 'OUTN', 5.24),
    ('VCM_R', 'VCM', 12.0), ('VR_R', 'VR_S', 20.2),
]
out = []
for line in open(sys.argv[1]).read().split('\n'):
    words = line.split()
    if words and words[0] in renamed:
        for k in (1, 3):
            words[k] = renamed[words[0]].get(words[k], words[k])
        line = ' '.join(words)
    elif words and words[0].startswith('X') and len(words) > 4 and words[4] in ('rsil', 'rppd'):
        length = [p.split('=')[1] for p in words if p.startswith('l=')][0]
        for k in (1, 2):
            words[k] = by_shape.get((words[4], length), {}).get(words[k], words[k])
        line = ' '.join(words)
    if line.startswith('.ends'):
        out += [f"RW{index} {first} {second} {ohms / 1.346:.4g} tc1=3.53e-3" for index, (first, second, ohms) in enumerate(wires)]
    out.append(line)
open(sys.argv[2], 'w').write('\n'.join(out))
