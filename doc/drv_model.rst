DRV model
=========

The array's data retention voltage is that of its worst cell, which a few
hundred Monte Carlo samples of one bitcell cannot reach for a large array.
``garvis.drvmodel`` fits a statistical model to the samples at each corner and
extrapolates it to N cells. The model is the one in "Canary Replica Feedback",
section SRAM DRV Characterization, after Wang, Singhee, Rutenbar and Calhoun,
"Statistical Modeling for the Minimum Standby Supply Voltage of a Full SRAM
Array", ESSCIRC 2007.

Model
-----

Near the DRV the hold SNM of each cell is linear in the supply, with a slope k
that all cells share,

.. math::

   \mathrm{SNM}_i(V) = \mathrm{SNM}_i(V_0) + k\,(V - V_0),

and the SNM at V0 is normal over the cells, with mean mu0 and standard
deviation sigma0. A cell loses its state where its SNM reaches zero, so

.. math::

   \mathrm{DRV}_i = V_0 - \frac{\mathrm{SNM}_i(V_0)}{k},

and the worst cell of an array is the one with the least SNM at V0.

N-cell term
-----------

The source's printed formula for the worst of N cells cannot be read, so it is
derived here. The worst DRV of N independent cells stays under a supply d
when every cell has an SNM at V0 above x = k (V0 - d). That happens with
probability p when

.. math::

   \left[1 - \Phi\!\left(\frac{x - \mu_0}{\sigma_0}\right)\right]^N = p,
   \qquad
   \Phi\!\left(\frac{x - \mu_0}{\sigma_0}\right) = 1 - p^{1/N}.

With :math:`\Phi^{-1}(q) = -\sqrt{2}\,\mathrm{erfc}^{-1}(2q)` this gives
:math:`x = \mu_0 - \sigma_0 z_N` and

.. math::

   z_N = \sqrt{2}\,\mathrm{erfc}^{-1}\!\left(2 - 2p^{1/N}\right),
   \qquad
   \mathrm{DRV}_{\max}(N, p) = V_0 + \frac{\sigma_0 z_N - \mu_0}{k}.

The term z_N is the p-quantile of the largest of N standard normal draws. For
a large array p to the power 1/N lies within a few units in the last place of
1, so ``n_cell_z`` forms 1 - p^(1/N) as -expm1(ln(p)/N).

The report takes p = 0.5, the median of the worst of N cells, because a Monte
Carlo run of N cells is a single draw of that worst cell.

Fit
---

Each corner is fitted on its first 200 samples in seed order, and a corner with
fewer than 10 fails. V0 is the corner's lower reference supply, and mu0 and
sigma0 are the mean and the sample standard deviation of the SNM there. The
slope k comes from a least squares fit of each sample's DRV against its SNM at
V0 on a line through (0, V0), whose slope is -1/k. V0 is held, not fitted,
because it is the supply at which the SNM was measured.

The report gives a second estimate of k, the median over the samples of the
SNM rise between the two reference supplies over their difference. The
regression measures the slope below V0 and the two-point estimate the slope
above it, so they part where the SNM curve bends. For each N the report sets
the model's DRV beside the worst of the first N seeds where there are enough
samples, and gives the model's error at N = 50 and N = 2000.
