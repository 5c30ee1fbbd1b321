# Gate-pitch trials (lclayout 0.0.18, tech/sg13g2_lclayout.py)

A contacted gate pitch needs Gat.a + 2 Cnt.f + Cnt.a = 0.51 um, more than the 0.48 um site. lclayout
places one transistor column per pitch, and a cell is (columns + 1) x pitch wide, padded to sites.
Measured on 2026-12-16 with the kit's full DRC after finishing; "no layout" means lclayout's router
gave up (Metal1 + poly only, 0.48 um tracks unless noted).

| cell | 0.72 um | 0.84 um | 0.96 um | chosen |
|---|---|---|---|---|
| msr_cel2_1 | no layout (0.44 and 0.48 tracks); with Metal2 routing: M1.b at Via1 pads | 6 sites, DRC clean | 6 sites, DRC clean | 0.84 (6 sites; 0.96 gives the same width) |
| msr_cgcel2_1 | no layout (meta and hierarchical placers) | 7 sites, DRC clean | 8 sites, DRC clean | 0.84 (7 sites) |
| msr_stinv_1 | no layout (meta, 0.48 tracks); 35 s with Metal2 but M1.b at Via1 pads | no layout (meta, hierarchical, flat; 0.40 to 0.52 tracks) | hierarchical placer: 10 sites, DRC clean; meta: no layout | 0.96 hierarchical |

What did not help: 0.40 and 0.44 um tracks routed more cells but put two poly-contact pads (0.30 um)
on neighbouring tracks (Gat.b, M1.d), because lclayout checks wire spacing and not pad spacing;
Metal2 inside the cells routed faster but lclayout under-spaces Via1 pads (V1.c1 end caps) and
docs/template.md reserves the Metal2 bands for VDDAO. Capping the router's iterations keeps a
congested placement from running for minutes.

The Schmitt inverter's feedback devices connect each row's middle node to the other row's supply,
which is what congests it; folding it into fewer columns is the next thing to try (placement file).
