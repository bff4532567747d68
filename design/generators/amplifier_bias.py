#!/usr/bin/env python3
"""Writes the xschem leaf schematics and symbols of the amplifier and the bias cell."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import write, write_sym

D = os.path.join(sys.argv[1], '')


def inv(name, a, y, vdd, vss, wn='0.5u', wp='1u', l='0.13u', note=None):
    return [
        ('pmos', 'MP' + name, dict(w=wp, l=l), dict(D=y, G=a, S=vdd, B=vdd), note),
        ('nmos', 'MN' + name, dict(w=wn, l=l), dict(D=y, G=a, S=vss, B=vss), 'half the PMOS width, about equal edges'),
    ]


def nor(name, a, b, y, vdd, vss, note=None):
    mid = 'n_' + name.lower()
    return [
        ('pmos', 'MP' + name + 'A', dict(w='2u', l='0.13u'), dict(D=mid, G=a, S=vdd, B=vdd), note),
        ('pmos', 'MP' + name + 'B', dict(w='2u', l='0.13u'), dict(D=y, G=b, S=mid, B=vdd), 'second of the stacked pair'),
        ('nmos', 'MN' + name + 'A', dict(w='0.5u', l='0.13u'), dict(D=y, G=a, S=vss, B=vss), 'minimum, the latch needs no strength'),
        ('nmos', 'MN' + name + 'B', dict(w='0.5u', l='0.13u'), dict(D=y, G=b, S=vss, B=vss), 'as its partner'),
    ]


amp_ports = [('INT', 'io'), ('OUT', 'out'), ('VCM', 'io'), ('VREF', 'io'), ('AZ', 'in'), ('PWRDN', 'in'),
             ('VBN', 'in'), ('VBP', 'in'), ('VCASN', 'in'), ('VCASP', 'in'), ('VDDA', 'io'), ('VSS', 'io')]
A, S = 'VDDA', 'VSS'
amp = [
    # local gate of the top sources
    ('nmos', 'MB1', dict(w='2u', l='1u', m=4), dict(D='pb', G='VBN', S=S, B=S),
     '40 uA into the top reference: pb carries 6 pF and must return from VDDA within 0.1 us after power-down'),
    ('pmos', 'MB2', dict(w='60u', l='1u', m=4), dict(D='pb', G='pb', S=A, B=A),
     'top reference unit in weak inversion: 0.14 V across a top source still saturates it at 85 C'),
    ('pmos', 'MB3', dict(w='1u', l='0.13u'), dict(D='pb', G='pwrdn_b', S=A, B=A), 'parks pb at VDDA in power-down'),
    # input pair
    ('nmos', 'MT', dict(w='2u', l='1u', m=8), dict(D='tail', G='VBN', S=S, B=S), 'tail 80 uA, eight VBN units'),
    ('nmos', 'M1', dict(w='48u', l='1u', ng=8), dict(D='dl', G='VCM', S='tail', B=S),
     'input pair in weak inversion, gm 0.75 mS at 40 uA'),
    ('nmos', 'M2', dict(w='48u', l='1u', ng=8), dict(D='dr', G='sum', S='tail', B=S), 'inverting input'),
    ('nmos', 'M5', dict(w='48u', l='0.5u', ng=8), dict(D='fl', G='vcasi', S='dl', B=S),
     'input cascode: the pair drain conductance alone would cap the gain near 60 dB'),
    ('nmos', 'M6', dict(w='48u', l='0.5u', ng=8), dict(D='fr', G='vcasi', S='dr', B=S), 'matches M5'),
    ('pmos', 'MCI', dict(w='2u', l='1u'), dict(D='vcasi', G='VBP', S=A, B=A), '5 uA from VBP'),
    ('rppd', 'RCI', dict(w='0.5u', l='78u', body=S), dict(P='vcasi', M='VCM'),
     '40 kOhm puts the input cascode gates 0.2 V above VCM'),
    # folded cascode
    ('pmos', 'MP1', dict(w='60u', l='1u', m=5), dict(D='fl', G='pb', S=A, B=A), 'top source 50 uA, five units'),
    ('pmos', 'MP2', dict(w='60u', l='1u', m=5), dict(D='fr', G='pb', S=A, B=A), 'matches MP1'),
    ('pmos', 'MP3', dict(w='30u', l='2u', ng=4), dict(D='nl', G='VCASP', S='fl', B=A),
     'output branch 10 uA, long for output resistance at 0.2 V; wider costs fold-node phase'),
    ('pmos', 'MP4', dict(w='30u', l='2u', ng=4), dict(D='OUT', G='VCASP', S='fr', B=A), 'matches MP3'),
    ('nmos', 'MN3', dict(w='40u', l='2u', ng=4), dict(D='nl', G='VCASN', S='sl', B=S),
     'same size as the VCASN reference in bias'),
    ('nmos', 'MN4', dict(w='40u', l='2u', ng=4), dict(D='OUT', G='boost', S='sr', B=S),
     'regulated cascode, gate from the booster'),
    ('nmos', 'MN1', dict(w='40u', l='1u', ng=4), dict(D='sl', G='nl', S=S, B=S), 'bottom mirror, 0.13 V across it'),
    ('nmos', 'MN2', dict(w='40u', l='1u', ng=4), dict(D='sr', G='nl', S=S, B=S), 'matches MN1'),
    # booster
    ('pmos', 'MBT', dict(w='4u', l='1u'), dict(D='bt', G='VBP', S=A, B=A), 'booster tail 10 uA'),
    ('pmos', 'MBA', dict(w='8u', l='1u', ng=2), dict(D='boost', G='sr', S='bt', B=A),
     'PMOS pair because sr sits near 0.13 V; it copies sl onto sr'),
    ('pmos', 'MBB', dict(w='8u', l='1u', ng=2), dict(D='bd', G='sl', S='bt', B=A), 'matches MBA'),
    ('nmos', 'MBC', dict(w='2u', l='2u'), dict(D='boost', G='bd', S=S, B=S), 'boost load, long for gain'),
    ('nmos', 'MBD', dict(w='2u', l='2u'), dict(D='bd', G='bd', S=S, B=S), 'diode side of the boost load'),
    ('nmos', 'MBE', dict(w='0.5u', l='0.13u'), dict(D='boost', G='PWRDN', S=S, B=S), 'holds MN4 off in power-down'),
    # switched capacitors
    ('cmim', 'CS[7:0]', dict(w='25.75u', l='25.75u'), dict(P='sum', M='INT'),
     'Cs 8 pF as 8 units of 1 pF, common centroid with Cf'),
    ('cmim', 'CF[3:0]', dict(w='25.75u', l='25.75u'), dict(P='sum', M='plate'), 'Cf 4 pF as 4 units, gain 2'),
    ('nmos', 'MSFN', dict(w='8u', l='0.13u'), dict(D='OUT', G='fbn', S='sum', B=S),
     'auto-zero feedback switch, opens first; its resistance sets a pole in the auto-zero loop'),
    ('pmos', 'MSFP', dict(w='16u', l='0.13u'), dict(D='OUT', G='fbp', S='sum', B=A), 'PMOS half for 0.6 V at 1.08 V'),
    ('nmos', 'MSR', dict(w='4u', l='0.13u'), dict(D='plate', G='refn', S='VREF', B=S),
     'holds the Cf plate at VREF, opens second'),
    ('nmos', 'MSCN', dict(w='10u', l='0.13u'), dict(D='OUT', G='cfn', S='plate', B=S),
     'Cf to OUT; wide, since its resistance sits in the amplify loop'),
    ('pmos', 'MSCP', dict(w='20u', l='0.13u'), dict(D='OUT', G='cfp', S='plate', B=A), 'twice MSCN, equal conductance'),
    ('cmim', 'CC', dict(w='31.6u', l='31.6u'), dict(P='OUT', M=S),
     'output load 1.5 pF: holds the amplify unity gain near 15 MHz, below the fold-node pole, even where a weak ADC switch hides the ADC capacitor'),
    ('nmos', 'MPO', dict(w='2u', l='0.13u'), dict(D='OUT', G='PWRDN', S=S, B=S), 'OUT to VSS in power-down'),
    # reference decoupling
    ('nmos', 'MDR', dict(w='10u', l='10u', m=50), dict(D=S, G='VREF', S=S, B=S),
     '5000 um2, 40 pF or more at 0.3 V near threshold'),
    ('nmos', 'MDC', dict(w='10u', l='10u', m=40), dict(D=S, G='VCM', S=S, B=S), '4000 um2, 45 pF at 0.6 V'),
    # wire loads
    ('cpara', 'CW1', dict(c='30f'), dict(P='sum', M=S), 'summing node wire'),
    ('cpara', 'CW2', dict(c='60f'), dict(P='OUT', M=S), 'OUT wire to the pin'),
    ('cpara', 'CW3', dict(c='20f'), dict(P='plate', M=S), 'plate wire'),
]
# auto-zero phases
amp += inv('AZ', 'AZ', 'azb', A, S, note='non-overlapping phases from AZ')
amp += nor('1', 'azb', 'p2d', 'p1', A, S, note='p1: auto-zero phase')
amp += inv('F1', 'p1', 'fbp', A, S, note='switch driver, minimum size')
amp += inv('F2', 'fbp', 'fbn', A, S, note='switch driver, minimum size')
amp += inv('F3', 'fbn', 'q1', A, S, l='0.5u', note='delay: the plate switch opens after the feedback switch')
amp += inv('F4', 'q1', 'refn', A, S, l='0.5u', note='second delay stage')
amp += nor('2', 'AZ', 'refn', 'p2', A, S, note='p2: amplify phase, waits for the plate switch')
amp += inv('C1', 'p2', 'cfp', A, S, note='switch driver, minimum size')
amp += inv('C2', 'cfp', 'cfn', A, S, note='switch driver, minimum size')
amp += inv('C3', 'cfn', 'q2', A, S, l='0.5u', note='delay: Cf closes after the VREF switch opens')
amp += inv('C4', 'q2', 'p2d', A, S, l='0.5u', note='second delay stage')
amp += inv('PD', 'PWRDN', 'pwrdn_b', A, S, note='power-down, minimum size')

write(D + 'amplifier.sch', 'auto-zeroed amplifier, gain 2', amp_ports, amp)
write_sym(D + 'amplifier.sym', amp_ports)

bias_ports = [('IREF', 'io'), ('PWRDN', 'in'), ('VBN', 'out'), ('VBP', 'out'), ('VCASN', 'out'), ('VCASP', 'out'),
              ('VBN_DL', 'out'), ('VBP_DL', 'out'), ('VB_DRV', 'out'), ('VDDA', 'io'), ('VDDD', 'io'), ('VSS', 'io')]
DD = 'VDDD'
bias = [
    ('nmos', 'MSI', dict(w='4u', l='0.13u'), dict(D='IREF', G='pda_b', S='VBN', B=S),
     'opens the IREF path in power-down; its drop stays outside the VBN diode'),
    ('nmos', 'MRN', dict(w='2u', l='1u'), dict(D='VBN', G='VBN', S=S, B=S), 'VBN reference, 10 uA from IREF'),
    ('nmos', 'MPN', dict(w='1u', l='0.13u'), dict(D='VBN', G='PWRDN', S=S, B=S), 'park switch, minimum: leakage only'),
    ('nmos', 'MDN', dict(w='5u', l='5u'), dict(D=S, G='VBN', S=S, B=S), 'line decoupling 0.3 pF'),

    ('nmos', 'MFP', dict(w='2u', l='1u'), dict(D='VBP', G='VBN', S=S, B=S), '10 uA'),
    ('pmos', 'MRP', dict(w='4u', l='1u'), dict(D='VBP', G='VBP', S=A, B=A), 'VBP reference'),
    ('pmos', 'MPP', dict(w='1u', l='0.13u'), dict(D='VBP', G='pda_b', S=A, B=A), 'park switch, minimum: leakage only'),
    ('pmos', 'MDP', dict(w='5u', l='5u'), dict(D=A, G='VBP', S=A, B=A), 'line decoupling'),

    ('pmos', 'MFCN', dict(w='4u', l='1u'), dict(D='VCASN', G='VBP', S=A, B=A), '10 uA'),
    ('nmos', 'MRCN', dict(w='40u', l='2u', ng=4), dict(D='VCASN', G='VCASN', S='rn', B=S),
     'replica of the OTA NMOS cascode at its current'),
    ('rppd', 'RCN', dict(w='0.5u', l='26u', body=S), dict(P='rn', M=S),
     '13 kOhm: 0.13 V across the bottom mirror'),
    ('nmos', 'MPCN', dict(w='1u', l='0.13u'), dict(D='VCASN', G='PWRDN', S=S, B=S), 'park switch, minimum: leakage only'),

    ('nmos', 'MFCP', dict(w='2u', l='1u'), dict(D='VCASP', G='VBN', S=S, B=S), '10 uA'),
    ('pmos', 'MRCP', dict(w='30u', l='2u', ng=4), dict(D='VCASP', G='VCASP', S='rp', B=A),
     'replica of the OTA PMOS cascode at its current'),
    ('rppd', 'RCP', dict(w='0.5u', l='27u', body=S), dict(P=A, M='rp'), '14 kOhm: 0.14 V across the top sources'),
    ('pmos', 'MPCP', dict(w='1u', l='0.13u'), dict(D='VCASP', G='pda_b', S=A, B=A), 'park switch, minimum: leakage only'),

    ('pmos', 'MFDN', dict(w='4u', l='1u'), dict(D='VBN_DL', G='VBP', S=A, B=A), '10 uA'),
    ('nmos', 'MRDN', dict(w='1u', l='0.5u'), dict(D='ddn', G='VBN_DL', S=S, B=S), 'VBN_DL reference'),
    ('nmos', 'MSDN', dict(w='2u', l='0.13u'), dict(D='VBN_DL', G='pdd_b', S='ddn', B=S),
     'drain switch: the parked gate would otherwise draw current'),
    ('pmos', 'MPDN', dict(w='1u', l='0.13u'), dict(D='VBN_DL', G='pdd_b', S=DD, B=DD), 'park switch, minimum: leakage only'),
    ('nmos', 'MDDN', dict(w='5u', l='5u'), dict(D=S, G='VBN_DL', S=S, B=S), 'line decoupling'),

    ('nmos', 'MFDP', dict(w='2u', l='1u'), dict(D='VBP_DL', G='VBN', S=S, B=S), '10 uA'),
    ('pmos', 'MRDP', dict(w='2u', l='0.5u'), dict(D='ddp', G='VBP_DL', S=DD, B=DD),
     'VBP_DL reference on VDDD like its users'),
    ('pmos', 'MSDP', dict(w='2u', l='0.13u'), dict(D='VBP_DL', G='PWRDN', S='ddp', B=DD), 'drain switch'),
    ('nmos', 'MPDP', dict(w='1u', l='0.13u'), dict(D='VBP_DL', G='PWRDN', S=S, B=S), 'park switch, minimum: leakage only'),
    ('pmos', 'MDDP', dict(w='5u', l='5u'), dict(D=DD, G='VBP_DL', S=DD, B=DD), 'line decoupling'),

    ('pmos', 'MFDR', dict(w='4u', l='1u'), dict(D='VB_DRV', G='VBP', S=A, B=A), '10 uA'),
    ('nmos', 'MRDR', dict(w='1u', l='0.5u'), dict(D='ddr', G='VB_DRV', S=S, B=S), 'VB_DRV reference'),
    ('nmos', 'MSDR', dict(w='2u', l='0.13u'), dict(D='VB_DRV', G='pdd_b', S='ddr', B=S), 'drain switch'),
    ('pmos', 'MPDR', dict(w='1u', l='0.13u'), dict(D='VB_DRV', G='pdd_b', S=DD, B=DD), 'park switch, minimum: leakage only'),
    ('nmos', 'MDDR', dict(w='5u', l='5u'), dict(D=S, G='VB_DRV', S=S, B=S), 'line decoupling'),
]
bias += inv('PA', 'PWRDN', 'pda_b', A, S, note='power-down on VDDA')
bias += inv('PD', 'PWRDN', 'pdd_b', DD, S, note='power-down on VDDD')
write(D + 'bias.sch', 'bias distribution', bias_ports, bias)
write_sym(D + 'bias.sym', bias_ports)
