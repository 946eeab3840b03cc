Comparator model
================

The comparator model (``model/ft_comparator.va``) stands where the transistor chain stands in a
testbench, from the preamplifier's inputs to ``out``. It is Verilog-A for OpenVAF and holds its
hysteresis and delay in one continuous internal state, because OpenVAF has no events
(``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` compile and are wrong).
``make model`` compiles it to ``build/model/ft_comparator.osdi``, and ``make build`` includes
that step. ngspice loads the file with ``osdi`` or ``pre_osdi`` and the instance is an ``N`` line.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``inp``, ``inn``
     - preamplifier inputs (``sense`` or the tap through the input switch, and ``inn``)
   * - ``tp0`` to ``tp3``
     - trim bits of the p array, 1/2/4/8, as voltages from ``vss`` to ``vdd``
   * - ``tn0`` to ``tn3``
     - trim bits of the n array, 1/2/4/8
   * - ``out``
     - comparator output, high while ``inp`` is above ``inn`` by more than the upper trip point
   * - ``vdd``, ``vss``
     - supplies; the model draws no supply current

Equations
---------

A trim bit counts as set through a smooth threshold at half the supply:

.. code-block:: text

   supply = V(vdd, vss)
   code_p = 0.5 * (1 + tanh((V(tp0, vss) - 0.5 * supply) / vbit))
          + 1.0 * (1 + tanh((V(tp1, vss) - 0.5 * supply) / vbit))
          + 2.0 * (1 + tanh((V(tp2, vss) - 0.5 * supply) / vbit))
          + 4.0 * (1 + tanh((V(tp3, vss) - 0.5 * supply) / vbit))
   code_n = 0.5 * (1 + tanh((V(tn0, vss) - 0.5 * supply) / vbit))
          + 1.0 * (1 + tanh((V(tn1, vss) - 0.5 * supply) / vbit))
          + 2.0 * (1 + tanh((V(tn2, vss) - 0.5 * supply) / vbit))
          + 4.0 * (1 + tanh((V(tn3, vss) - 0.5 * supply) / vbit))
   centre = offset + step_p * code_p - step_n * code_n

The internal node ``state`` is the preamplifier's differential output, normalised to plus or
minus one. It lags its target by ``tau``, and the target is a tanh limit of the input minus the
band centre plus a positive-feedback term:

.. code-block:: text

   I(state) <+ V(state) - tanh((V(inp, inn) - centre + feedback * V(state)) / vlin)
   I(state) <+ tau * ddt(V(state))

so that ``tau * dV(state)/dt = tanh((V(inp, inn) - centre + feedback * V(state)) / vlin) - V(state)``.
The output stage is a source of resistance ``rout`` toward a level set by the state:

.. code-block:: text

   drive = 0.5 * supply * (1 + tanh(V(state) / vswitch))
   I(out, vss) <+ (V(out, vss) - drive) / rout

Hysteresis and delay
--------------------

With the loop gain ``g = feedback / vlin`` above one, the state has two stable branches. The
lower branch ends where the slope of ``x(u) = vlin * u - feedback * tanh(u)`` is zero, at
``u* = acosh(sqrt(g))``, so the band (upper minus lower trip point) is

.. code-block:: text

   band = 2 * vlin * (g * tanh(u*) - u*)

centred on ``centre``. The decision delay after a step from an overdrive ``d`` below the lower trip
point to ``d`` above the upper one is ``tau`` times the time the state takes from its lower
branch to zero, the integral of ``dp / (tanh((x + feedback * p) / vlin) - p)``. At a large
overdrive it tends to ``tau * ln 2``, and near the trip point it grows as the state passes the
end of the lower branch slowly. ``g`` sets how fast the delay grows as the overdrive falls.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``offset``
     - band centre at code 0, ``sense`` minus tap (V)
     - fitted: mean of the two trip points at code 0
   * - ``step_p``
     - band centre shift a code of the p array (V)
     - fitted: centre at code +15 minus centre at code 0, over 15
   * - ``step_n``
     - band centre shift a code of the n array (V)
     - fitted: centre at code 0 minus centre at code -15, over 15
   * - ``vlin``
     - input scale of the tanh limit (V)
     - fitted: band at code 0 over ``2 * (g * tanh(u*) - u*)``
   * - ``feedback``
     - positive feedback at full state (V), ``g * vlin``
     - fitted: ``g`` matches the ratio of the one-step delay to the 10 mV delay
   * - ``tau``
     - lag of the state (s)
     - fitted: the 10 mV delay over the model's delay in units of ``tau``
   * - ``vbit``
     - width of a trim bit's threshold, 20 mV
     - fixed
   * - ``vswitch``
     - state that swings the output, 0.02
     - fixed
   * - ``rout``
     - output resistance, 1 kohm
     - fixed

The fit is ``ftmeas.model.fit``. It searches ``g`` between 1.02 and 40. Where the delay ratio lies
outside what that range gives, ``g`` stays at the end of the range and the bench says so in its
log.

Model bench
-----------

The ``model`` bench is a command bench (``python3 python/ftmeas/model.py``) that runs at each
corner with the leaf cells of the library, the core from its extracted layout. Its decks are the
range bench's own deck and the templates in ``benches/model/``, filled in with the corner's
header and netlist:

#. ``benches/range.sp``: the chain on the mid-scale tap (SEL 8), the band at codes 0, +15 and
   -15, each read on a 100 mV/ms ramp after a 2 mV DC search.
#. ``delay.sp``: the decision delay at code 0 for a 10 mV and a one-band overdrive beyond that
   code-0 band (worse of the two edges, as in the delay bench).
#. The fit above, from those trip points and delays.
#. ``model_calibrate.sp``: the fitted model in place of the chain, with the kit drivers and the
   co-simulated calibration logic of the other benches, through two wake-ups with +8 mV and then
   -8 mV between the tap and ``inn``.
#. ``calibrate.sp``: one transistor calibration through the same logic, at +8 mV at typical and
   fast_hot and at -8 mV at slow_cold.

It prints ``code_error`` (the model's code against the transistors' at that offset), and what the
fitted model predicts: ``range_mv`` (15 times the smaller of ``step_p`` and ``step_n``),
``step_mv`` (the smaller step) and ``hysteresis_steps`` (the model's band over the mean step).
The trip points, delays, fitted parameters, codes and the CPU time of each deck go to its log as
plain lines. The fit is written to ``fitted.txt`` in the run folder, and ``make montecarlo``
reads it from there.
