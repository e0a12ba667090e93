"""BOODLE's edge-by-edge model (doc/model.md).

    from model import tables, blocks
    tab = tables.measure(corner)            # ngspice at the bench's corner: the delay tables
    blocks.margin_ps(tab, period_ps, band, code)

tables  the blocks' delays measured at one corner (line with the clock running, replica, OBUF,
        spine, RX, TCTRL's launch and decision edges, SMP's aperture)
blocks  one function a block, each the equation it computes
loop    the loop edge by edge: TCTRL's cycles, SMP's window, the logic's sequence, the monitors
"""
