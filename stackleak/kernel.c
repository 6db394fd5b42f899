#include <math.h>

#define MAX_QUANTITIES 16
#define MAX_PARTS 16
#define TERMINALS 4

typedef struct {
    int size[3];                /* grid points of each axis; each has size + 4 knots */
    int quantities;
    const double *knots[3];
    double low[3], high[3];     /* first and last grid point of each axis */
    const double *coefs;        /* (size[0], size[1], size[2], quantities), C order */
} spline_t;

typedef struct {
    spline_t current, band, charge, charge_band;
    int has_band, has_charge, has_charge_band;
    int parts;                  /* PARTS; the stored forms are parts - 1: channel, the others, avalanche */
    double polarity, vt;
    double band_full, band_edge;
    double shunt[TERMINALS];    /* CHANNEL_SHUNT * SHUNT_SIGN */
    double scales[MAX_QUANTITIES];          /* FORM_SCALES */
    double combine[TERMINALS * MAX_PARTS];  /* COMBINE, rows of the terminals */
} table_t;

typedef struct {
    int devices;
    int unknowns;
    const table_t *const *tables;   /* one a device */
    const int *volt;                /* devices x 3: index of Vd, Vg, Vs in the voltages */
    const int *row;                 /* devices x 4: unknown of each terminal, or -1 */
    const int *into;                /* devices x 4: fixed net of each terminal, or -1 */
    const int *column;              /* devices x 3: unknown of each control, or -1 */
    const int *pin;                 /* devices x 3: ramped input of each control, or -1 */
} cell_t;

/* The cubic B-spline basis of tables._cubic_basis, in its order of operations. */
static int locate(const double *knots, int size, double low, double high, double x, double basis[4],
                  double slope[4])
{
    double left[4] = {0.0, 0.0, 0.0, 0.0}, right[4] = {0.0, 0.0, 0.0, 0.0};
    double quadratic[3] = {0.0, 0.0, 0.0};
    int lo = 0, hi = size + 4, m, j, r;
    if (!(low <= x && x <= high))
        return -1;
    while (lo < hi) {           /* bisect_right */
        int mid = (lo + hi) / 2;
        if (x < knots[mid])
            hi = mid;
        else
            lo = mid + 1;
    }
    m = lo - 1;
    if (m < 3)
        m = 3;
    if (m > size - 1)
        m = size - 1;
    basis[0] = 1.0;
    basis[1] = basis[2] = basis[3] = 0.0;
    for (j = 1; j < 4; j++) {
        double saved = 0.0;
        left[j] = x - knots[m + 1 - j];
        right[j] = knots[m + j] - x;
        for (r = 0; r < j; r++) {
            double temp = basis[r] / (right[r + 1] + left[j - r]);
            basis[r] = saved + right[r + 1] * temp;
            saved = left[j - r] * temp;
        }
        basis[j] = saved;
        if (j == 2) {
            quadratic[0] = basis[0];
            quadratic[1] = basis[1];
            quadratic[2] = basis[2];
        }
    }
    if (slope) {
        slope[0] = -3.0 * quadratic[0] / (knots[m + 1] - knots[m - 2]);
        slope[1] = 3.0 * (quadratic[0] / (knots[m + 1] - knots[m - 2]) - quadratic[1] / (knots[m + 2] - knots[m - 1]));
        slope[2] = 3.0 * (quadratic[1] / (knots[m + 2] - knots[m - 1]) - quadratic[2] / (knots[m + 3] - knots[m]));
        slope[3] = 3.0 * quadratic[2] / (knots[m + 3] - knots[m]);
    }
    return m - 3;
}

/* Values (out[q]) and, with slopes, the slopes along each axis (out[(1 + axis) * quantities + q]).
 * Returns 0, or 1 + the axis that the point is outside. The splines are contracted along the source,
 * then the gate, then the drain. Inlined with n and slopes constant, so the sums stay in registers. */
static inline __attribute__((always_inline)) int spline_body(const spline_t *s, double p0, double p1, double p2,
                                                            const int slopes, const int n, double *out)
{
    double basis[3][4], slope[3][4];
    double point[3] = {p0, p1, p2};
    int start[3], axis, i, j, k, q;
    const long stride2 = n, stride1 = (long)s->size[2] * n, stride0 = (long)s->size[1] * s->size[2] * n;
    double value[MAX_QUANTITIES], d0[MAX_QUANTITIES], d1[MAX_QUANTITIES], d2[MAX_QUANTITIES];

    for (axis = 0; axis < 3; axis++) {
        start[axis] = locate(s->knots[axis], s->size[axis], s->low[axis], s->high[axis], point[axis], basis[axis],
                             slopes ? slope[axis] : 0);
        if (start[axis] < 0)
            return 1 + axis;
    }
    for (q = 0; q < n; q++)
        value[q] = d0[q] = d1[q] = d2[q] = 0.0;
    for (i = 0; i < 4; i++) {
        double gate[MAX_QUANTITIES], gate_slope[MAX_QUANTITIES], source_slope[MAX_QUANTITIES];
        for (q = 0; q < n; q++)
            gate[q] = gate_slope[q] = source_slope[q] = 0.0;
        for (j = 0; j < 4; j++) {
            double along[MAX_QUANTITIES], along_slope[MAX_QUANTITIES];
            const double *c = s->coefs + (start[0] + i) * stride0 + (start[1] + j) * stride1 + start[2] * stride2;
            for (q = 0; q < n; q++)
                along[q] = along_slope[q] = 0.0;
            for (k = 0; k < 4; k++, c += stride2) {
                const double b = basis[2][k], d = slopes ? slope[2][k] : 0.0;
                for (q = 0; q < n; q++) {
                    along[q] += b * c[q];
                    if (slopes)
                        along_slope[q] += d * c[q];
                }
            }
            for (q = 0; q < n; q++) {
                gate[q] += basis[1][j] * along[q];
                if (slopes) {
                    gate_slope[q] += slope[1][j] * along[q];
                    source_slope[q] += basis[1][j] * along_slope[q];
                }
            }
        }
        for (q = 0; q < n; q++) {
            value[q] += basis[0][i] * gate[q];
            if (slopes) {
                d0[q] += slope[0][i] * gate[q];
                d1[q] += basis[0][i] * gate_slope[q];
                d2[q] += basis[0][i] * source_slope[q];
            }
        }
    }
    for (q = 0; q < n; q++) {
        out[q] = value[q];
        if (slopes) {
            out[n + q] = d0[q];
            out[2 * n + q] = d1[q];
            out[3 * n + q] = d2[q];
        }
    }
    return 0;
}

/* The stored quantities: STORED (11), CHARGE_ENTRIES (9) and the band's one; others take the loops
 * with their count unknown. */
static int spline(const spline_t *s, double p0, double p1, double p2, int slopes, double *out)
{
    switch (s->quantities) {
    case 11:
        return slopes ? spline_body(s, p0, p1, p2, 1, 11, out) : spline_body(s, p0, p1, p2, 0, 11, out);
    case 9:
        return slopes ? spline_body(s, p0, p1, p2, 1, 9, out) : spline_body(s, p0, p1, p2, 0, 9, out);
    case 1:
        return slopes ? spline_body(s, p0, p1, p2, 1, 1, out) : spline_body(s, p0, p1, p2, 0, 1, out);
    default:
        return slopes ? spline_body(s, p0, p1, p2, 1, s->quantities, out)
                      : spline_body(s, p0, p1, p2, 0, s->quantities, out);
    }
}

/* tables.band_window */
static void band_window(const table_t *t, double vds, double *weight, double *dweight)
{
    double size = fabs(vds), u, slope;
    if (size <= t->band_full) {
        *weight = 1.0;
        *dweight = 0.0;
        return;
    }
    if (size >= t->band_edge) {
        *weight = 0.0;
        *dweight = 0.0;
        return;
    }
    u = (size - t->band_full) / (t->band_edge - t->band_full);
    *weight = 1 - u * u * (3 - 2 * u);
    slope = -6 * u * (1 - u) / (t->band_edge - t->band_full);
    *dweight = vds > 0 ? slope : -slope;
}

/* DeviceTable.currents: current into drain, gate, source and body, and its 4 x 3 Jacobian on Vd, Vg, Vs.
 * Returns 0, or 1 + the axis of the current spline, or 4 + the axis of the band spline, outside which
 * the point lies. */
static int device_currents(const table_t *t, double vd, double vg, double vs, double current[4], double jac[12])
{
    double found[4 * MAX_QUANTITIES], near[4];
    double values[MAX_PARTS], gradients[MAX_PARTS][3];
    const int stored = t->parts - 1, n = t->current.quantities;
    const double vds = vd - vs, pol = t->polarity;
    double forms0, s0[3], quotient, x, decay, factor, dfactor[3], lead;
    int failed, q, row, c;

    failed = spline(&t->current, vd, vg, vs, 1, found);
    if (failed)
        return failed;
    forms0 = found[0];
    for (c = 0; c < 3; c++)
        s0[c] = found[(1 + c) * n];
    if (t->has_band && fabs(vds) < t->band_edge) {
        double weight, dweight, gap;
        band_window(t, vds, &weight, &dweight);
        failed = spline(&t->band, vds, vg, vs, 1, near);
        if (failed)
            return 3 + failed;
        gap = near[0] - forms0;
        s0[0] = (1 - weight) * s0[0] + weight * near[1] + dweight * gap * 1.0;
        s0[1] = (1 - weight) * s0[1] + weight * near[2] + dweight * gap * 0.0;
        s0[2] = (1 - weight) * s0[2] + weight * (near[3] - near[1]) + dweight * gap * -1.0;
        forms0 += weight * gap;
    }

    /* tables.part_currents */
    x = pol * vds / t->vt;
    values[0] = pol * exp(forms0) * -expm1(-x);
    for (q = 1; q < stored - 1; q++)
        values[q] = t->scales[q - 1] * sinh(found[q]);
    {
        double avalanche = t->scales[stored - 2] * sinh(found[stored - 1]);
        values[stored - 1] = x >= 0 ? avalanche : 0.0;
        values[stored] = x >= 0 ? 0.0 : avalanche;
    }

    /* the gradients of DeviceTable._parts */
    quotient = exp(forms0);
    decay = exp(-x);
    factor = -expm1(-x);
    dfactor[0] = pol * decay / t->vt;
    dfactor[1] = 0.0;
    dfactor[2] = -pol * decay / t->vt;
    lead = pol * quotient;
    for (c = 0; c < 3; c++)
        gradients[0][c] = lead * (s0[c] * factor + dfactor[c]);
    for (q = 1; q < stored - 1; q++) {
        double weight = t->scales[q - 1] * cosh(found[q]);
        for (c = 0; c < 3; c++)
            gradients[q][c] = weight * found[(1 + c) * n + q];
    }
    {
        double weight = t->scales[stored - 2] * cosh(found[stored - 1]);
        int side = x >= 0 ? stored - 1 : stored, other = x >= 0 ? stored : stored - 1;
        for (c = 0; c < 3; c++) {
            gradients[side][c] = weight * found[(1 + c) * n + stored - 1];
            gradients[other][c] = 0.0;
        }
    }

    /* COMBINE and the shunt */
    for (row = 0; row < TERMINALS; row++) {
        const double *sign = t->combine + row * MAX_PARTS;
        double sum = 0.0, slope[3] = {0.0, 0.0, 0.0};
        for (q = 0; q < t->parts; q++) {
            if (sign[q] == 0.0)
                continue;
            sum += sign[q] * values[q];
            for (c = 0; c < 3; c++)
                slope[c] += sign[q] * gradients[q][c];
        }
        current[row] = sum + t->shunt[row] * vds;
        jac[row * 3 + 0] = slope[0] + t->shunt[row];
        jac[row * 3 + 1] = slope[1];
        jac[row * 3 + 2] = slope[2] - t->shunt[row];
    }
    return 0;
}

/* DeviceTable.capacitance: dQ/dV of drain, gate and source charge on Vd, Vg, Vs, row by row.
 * Returns 0, or 1 + the axis of the charge spline, or 4 + the axis of its band, outside which the
 * point lies, or 7 for a table without charge. */
static int device_charge(const table_t *t, double vd, double vg, double vs, double matrix[9])
{
    double near[MAX_QUANTITIES], weight, dweight;
    const double vds = vd - vs;
    int failed, k;
    if (!t->has_charge)
        return 7;
    failed = spline(&t->charge, vd, vg, vs, 0, matrix);
    if (failed)
        return failed;
    band_window(t, vds, &weight, &dweight);
    if (weight > 0.0 && t->has_charge_band) {
        failed = spline(&t->charge_band, vds, vg, vs, 0, near);
        if (failed)
            return 3 + failed;
        for (k = 0; k < 9; k++)
            matrix[k] = matrix[k] + weight * (near[k] - matrix[k]);
    }
    return 0;
}

/* Many points of one table: currents (count x 4), Jacobians (count x 4 x 3) and, where charge is not
 * null, charge matrices (count x 9). Returns 0, or 1 + the first point that failed, with its code in
 * failed_code: that of device_currents, or 10 + that of device_charge. */
int table_points(const table_t *t, int count, const double *points, double *current, double *jac, double *charge,
                 int *failed_code)
{
    int k, failed;
    for (k = 0; k < count; k++) {
        const double *p = points + 3 * k;
        failed = device_currents(t, p[0], p[1], p[2], current + 4 * k, jac + 12 * k);
        if (!failed && charge) {
            failed = device_charge(t, p[0], p[1], p[2], charge + 9 * k);
            if (failed)
                failed += 10;
        }
        if (failed) {
            *failed_code = failed;
            return k + 1;
        }
    }
    return 0;
}

/* stack.Network.evaluate: residual (current out of each unknown into the devices), its Jacobian
 * (unknowns x unknowns, zeroed here), the largest Jacobian entry of each row, and the current into
 * the cell at each fixed net. voltages holds the unknowns, then the fixed nets. Returns 0, or 1 + the
 * first device whose point is outside its table. */
int cell_currents(const cell_t *cell, const double *voltages, double *residual, double *jac, double *scale,
                  double *into, int fixed)
{
    const int n = cell->unknowns;
    int d, t, c, k;
    for (k = 0; k < n; k++) {
        residual[k] = 0.0;
        scale[k] = 0.0;
    }
    for (k = 0; k < n * n; k++)
        jac[k] = 0.0;
    for (k = 0; k < fixed; k++)
        into[k] = 0.0;
    for (d = 0; d < cell->devices; d++) {
        double current[4], dcurrent[12];
        const int *volt = cell->volt + 3 * d;
        if (device_currents(cell->tables[d], voltages[volt[0]], voltages[volt[1]], voltages[volt[2]], current,
                            dcurrent))
            return d + 1;
        for (t = 0; t < TERMINALS; t++) {
            int row = cell->row[TERMINALS * d + t];
            if (row >= 0) {
                residual[row] += current[t];
                for (c = 0; c < 3; c++) {
                    int col = cell->column[3 * d + c];
                    if (col >= 0) {
                        double entry = dcurrent[3 * t + c];
                        jac[row * n + col] += entry;
                        if (fabs(entry) > scale[row])
                            scale[row] = fabs(entry);
                    }
                }
            } else if (cell->into[TERMINALS * d + t] >= 0) {
                into[cell->into[TERMINALS * d + t]] += current[t];
            }
        }
    }
    return 0;
}

/* settle.Transient.step_terms: the node charge matrix (unknowns x unknowns) and its coupling to the
 * ramped inputs (unknowns x pins), both zeroed here. Returns 0, or 1 + the first device whose point
 * is outside its table. */
int cell_charge(const cell_t *cell, const double *voltages, double *capacitance, double *coupling, int pins)
{
    const int n = cell->unknowns;
    int d, a, b, k;
    for (k = 0; k < n * n; k++)
        capacitance[k] = 0.0;
    for (k = 0; k < n * pins; k++)
        coupling[k] = 0.0;
    for (d = 0; d < cell->devices; d++) {
        double matrix[9];
        const int *volt = cell->volt + 3 * d;
        if (device_charge(cell->tables[d], voltages[volt[0]], voltages[volt[1]], voltages[volt[2]], matrix))
            return d + 1;
        for (a = 0; a < 3; a++) {
            int row = cell->column[3 * d + a];
            if (row < 0)
                continue;
            for (b = 0; b < 3; b++) {
                int col = cell->column[3 * d + b], pin = cell->pin[3 * d + b];
                if (col >= 0)
                    capacitance[row * n + col] += matrix[3 * a + b];
                else if (pin >= 0)
                    coupling[row * pins + pin] += matrix[3 * a + b];
            }
        }
    }
    return 0;
}
