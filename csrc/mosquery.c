/*
 * MOSFET table query kernel: the C twin of apexgrid::query::point and the
 * procs under it (lib/apexgrid/query.tcl: body_slope, vsb_l, plane, tnode,
 * cubic_q, row_cubic, lbreak_nodes, r_blend; lib/apexgrid/interp.tcl:
 * hermite, hermite_free, cubic4, end_slope, pslope, slope3, stencil,
 * bracket; igrid::valid), which stay the
 * reference; and on a placed table (format 5) the twin of query::point_p
 * (lib/apexgrid/queryp.tcl: body_slope_p, vsb_l_p, plane_p, qnodes,
 * tnode_p, ivalid; lib/apexgrid/place.tcl: vds_axis, vds_axis_dlnvk,
 * asinh), the table's own placed axes taken from its pax and kslope
 * (query::prepare_placed). Every operation is done in the reference's
 * order, so results agree to the last bit on IEEE doubles (this file is
 * compiled without floating-point contraction).
 *
 * ::apexgrid_c::query_mos LUT T SCALE PCHIP VGS VDS VSB L
 *   LUT    the table dict of a MOSFET (grid, layout, constraint, packed,
 *          ekv; a placed table also place, pax, kslope)
 *   T      thermal voltage kT/q of the table's temperature
 *   SCALE  width scale (W / wref)
 *   PCHIP  1 when interp::slope_mode is pchip, 0 for three-point slopes
 *   VGS .. L  equal-length lists of query coordinates
 * Returns a flat list of 8 items per point: flag (ok | near | tcl), id, gm,
 * gds, cgg, cgd, cdd, gmid. "tcl" (values empty) marks a point the Tcl
 * reference must evaluate: every point on which the reference raises an
 * error (602, 603, 604, or a Tcl arithmetic error: a NaN anywhere, an empty
 * operand), and every point of a table the kernel does not take (integer
 * grid or table values, where Tcl's integer arithmetic would differ, or a
 * malformed dict).
 *
 * Tcl's expr raises an error on every NaN result and "" operands raise too;
 * here "" (a node or value not stored) is a NaN sentinel and any NaN result
 * sets an error flag, which ends the evaluation the way the reference's
 * error does: inside a shifted plane (caught by vsb_l) and inside any
 * placed plane (caught by vsb_l_p) the plane is missing, elsewhere the
 * point goes to the Tcl reference. A placed query also reads
 * ::apexgrid::query::gds_free_imin at each call.
 *
 * The unpacked table, with the transformed nodes (tnode) of every stored
 * point computed once, is cached per interpreter, keyed by the LUT Tcl_Obj
 * (held by a reference, so the key cannot be reused for another value and
 * the value cannot change); an entry is dropped when only the cache still
 * holds its object.
 */
#include <tcl.h>
#include <math.h>
#include <stdlib.h>
#include <string.h>
#include <stdio.h>

#pragma GCC optimize ("fp-contract=off")

#define MISS NAN
#define IS_MISS(x) isnan(x)

/* packed parameters: the 9 every MOSFET table holds, then the optional two */
enum { P_ID, P_GM, P_GDS, P_GMB, P_CGG, P_CGD, P_CDD, P_GMX, P_GDX, P_GMG, P_GDSB, NPAR };
static const char *const par_names[NPAR] = {
    "id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "gmx", "gdx", "gmg", "gdsb"
};

/* transformed node: tnode's 14 values, slot 14 for plane's gsp */
enum { T_F, T_R, T_SD, T_GDS, T_CGG, T_CGD, T_CDD, T_B, T_SX, T_RV, T_GMX, T_GDX, T_RG, T_GDSB, T_GSP, NT };

typedef struct {
    double v[NT];
    int err;                    /* the reference's tnode raises an error */
} TNode;

/* placed node (table format 5): tnode_p's 17 values, slot 17 for
 * plane_p's gsp */
enum { Q_SDD = T_GSP, Q_P, Q_VDS, Q_GSP, NQ };

typedef struct {
    double v[NQ];
    int err;                    /* the reference's tnode_p raises an error */
} PNode;

typedef struct {
    Tcl_Obj *key;               /* the LUT dict, referenced */
    int tclonly;                /* the kernel does not take this table */
    int ngv, ndv, nsv, nl, n3;
    double *gv, *dv, *sv, *lv, *lnl;
    int *lo, *hi, *os;
    int hasb[4];                /* vgb min, vgb max, vdb min, vdb max present */
    double bnd[4];
    double *par[NPAR];          /* NULL for an optional parameter not stored */
    double *ekv;                /* EKV specific current per VGS row (query::prepare) */
    int *brk;                   /* per L node: 1 at a break (query::lbreak_nodes) */
    double T;                   /* thermal voltage the nodes were made for */
    TNode *tn;                  /* n3 * nl nodes, NULL until first use */
    /* placed tables (format 5, place.tcl and queryp.tcl) */
    int placed, knee;           /* placed nodes; knee-placed VDS nodes */
    int *vlo, *vhi;             /* valid VGS span per row (layout vlo, vhi) */
    int *vlast;                 /* per VSB index: last valid VDS index (place::vds_last) */
    double vlam, vbeta, vc0;    /* knee placement parameters lam, beta, c0 */
    double *gax;                /* VGS nodes of plane kb + nvsb ml (pax "kb,ml") */
    double *vax, *dax;          /* VDS nodes and their d/d(ln Vk) of node row
                                 * ig + nvgs (kb + nvsb ml) (pax "v..", "d..") */
    double *kv, *ks;            /* ln Vk of a node row (pax "k..") and its VGS
                                 * slope (kslope) */
    PNode *pn;                  /* n3 * nl placed nodes, NULL until first use */
} Lut;

typedef struct {
    Tcl_HashTable luts;         /* Tcl_Obj * -> Lut * */
} Cache;

typedef struct {
    const Lut *L;
    int pchip;
    int err;                    /* a NaN arose: the reference raises here */
    double imin;                /* query::gds_free_imin (placed tables) */
} Ctx;

/* Record an error when X is NaN (an error of Tcl's expr); returns X. */
static inline double ck(Ctx *c, double x)
{
    if (isnan(x)) c->err = 1;
    return x;
}

/* ---- the table ---------------------------------------------------- */

static void lut_free(Lut *L)
{
    int p;
    if (L->key) Tcl_DecrRefCount(L->key);
    free(L->gv); free(L->dv); free(L->sv); free(L->lv); free(L->lnl);
    free(L->lo); free(L->hi); free(L->os); free(L->tn);
    for (p = 0; p < NPAR; p++) free(L->par[p]);
    free(L->ekv);
    free(L->brk);
    free(L->vlo); free(L->vhi); free(L->vlast); free(L->gax);
    free(L->vax); free(L->dax); free(L->kv); free(L->ks); free(L->pn);
    free(L);
}

/* Value of KEY in dict D, NULL when absent or D is not a dict. */
static Tcl_Obj *dget(Tcl_Obj *d, const char *key)
{
    Tcl_Obj *k = Tcl_NewStringObj(key, -1), *v = NULL;
    Tcl_IncrRefCount(k);
    if (d == NULL || Tcl_DictObjGet(NULL, d, k, &v) != TCL_OK) v = NULL;
    Tcl_DecrRefCount(k);
    return v;
}

/* Is O a value Tcl's expr takes as an integer? */
static int is_integer(Tcl_Obj *o)
{
    Tcl_WideInt w;
    return Tcl_GetWideIntFromObj(NULL, o, &w) == TCL_OK;
}

/* List O as N doubles into *OUT (malloc'ed); 0 when O is no list of
 * doubles or holds an integer (Tcl's integer arithmetic would differ). */
static int dlist(Tcl_Obj *o, int *n, double **out)
{
    Tcl_Obj **el;
    int i, m;
    if (o == NULL || Tcl_ListObjGetElements(NULL, o, &m, &el) != TCL_OK) return 0;
    *out = malloc(sizeof(double) * (m ? m : 1));
    for (i = 0; i < m; i++) {
        if (is_integer(el[i]) || Tcl_GetDoubleFromObj(NULL, el[i], &(*out)[i]) != TCL_OK) return 0;
    }
    *n = m;
    return 1;
}

/* List O as N ints into *OUT (malloc'ed); 0 when it is not that. */
static int ilist(Tcl_Obj *o, int *n, int **out)
{
    Tcl_Obj **el;
    int i, m;
    if (o == NULL || Tcl_ListObjGetElements(NULL, o, &m, &el) != TCL_OK) return 0;
    *out = malloc(sizeof(int) * (m ? m : 1));
    for (i = 0; i < m; i++) {
        if (Tcl_GetIntFromObj(NULL, el[i], &(*out)[i]) != TCL_OK) return 0;
    }
    *n = m;
    return 1;
}

static int iget(Tcl_Obj *d, const char *key, int *v)
{
    Tcl_Obj *o = dget(d, key);
    return o != NULL && Tcl_GetIntFromObj(NULL, o, v) == TCL_OK;
}

/* A constraint pair {min max} of CONS (entries may be empty: no bound). */
static int bound_pair(Tcl_Obj *cons, const char *key, int *has, double *b)
{
    Tcl_Obj *o = dget(cons, key), **el;
    int m, s, len;
    if (o == NULL || Tcl_ListObjGetElements(NULL, o, &m, &el) != TCL_OK) return 0;
    for (s = 0; s < 2; s++) {
        has[s] = 0;
        if (s >= m) continue;
        Tcl_GetStringFromObj(el[s], &len);
        if (len == 0) continue;
        if (Tcl_GetDoubleFromObj(NULL, el[s], &b[s]) != TCL_OK) return 0;
        has[s] = 1;
    }
    return 1;
}

/* Scalar O as a double into *V; 0 when it is none or an integer. */
static int dscalar(Tcl_Obj *o, double *v)
{
    return o != NULL && !is_integer(o) && Tcl_GetDoubleFromObj(NULL, o, v) == TCL_OK;
}

/* The list under KEY (printf format, three ints) of dict D as exactly N
 * doubles, copied to OUT; 0 when it is not that. */
static int dkeyed(Tcl_Obj *d, const char *fmt, int a, int b, int c, int n, double *out)
{
    char key[64];
    double *v = NULL;
    int m, ok;
    snprintf(key, sizeof key, fmt, a, b, c);
    ok = dlist(dget(d, key), &m, &v) && m == n;
    if (ok) memcpy(out, v, sizeof(double) * n);
    free(v);
    return ok;
}

/* The scalar under KEY (format, three ints) of dict D into *V. */
static int dkeyed1(Tcl_Obj *d, const char *fmt, int a, int b, int c, double *v)
{
    char key[64];
    snprintf(key, sizeof key, fmt, a, b, c);
    return dscalar(dget(d, key), v);
}

/* The placed axes of a format-5 table (query::prepare_placed's pax,
 * kslope; the layout's valid spans; the knee parameters) into L; 0 when
 * they are missing or malformed. */
static int lut_load_placed(Lut *L, Tcl_Obj *lut)
{
    Tcl_Obj *pl = dget(lut, "place"), *pax = dget(lut, "pax"), *lay = dget(lut, "layout");
    Tcl_Obj *ksd = dget(lut, "kslope"), *vdp = dget(pl, "vds");
    int nr = L->ndv * L->nsv, np = L->nsv * L->nl, n, kb, ml, ig, jd;
    L->placed = 1;
    if (pax == NULL) return 0;
    if (!ilist(dget(lay, "vlo"), &n, &L->vlo) || n != nr || !ilist(dget(lay, "vhi"), &n, &L->vhi) || n != nr) return 0;
    L->vlast = malloc(sizeof(int) * L->nsv);
    for (kb = 0; kb < L->nsv; kb++) {
        L->vlast[kb] = -1;
        for (jd = 0; jd < L->ndv; jd++) if (L->vlo[jd + L->ndv * kb] >= 0) L->vlast[kb] = jd;
    }
    L->gax = malloc(sizeof(double) * np * L->ngv);
    for (ml = 0; ml < L->nl; ml++)
        for (kb = 0; kb < L->nsv; kb++)
            if (!dkeyed(pax, "%d,%d", kb, ml, 0, L->ngv, L->gax + (kb + L->nsv * ml) * L->ngv)) return 0;
    if (vdp == NULL) return 1;
    L->knee = 1;
    if (!dscalar(dget(vdp, "lam"), &L->vlam) || !dscalar(dget(vdp, "beta"), &L->vbeta)
            || !dscalar(dget(vdp, "c0"), &L->vc0) || ksd == NULL) return 0;
    L->vax = malloc(sizeof(double) * np * L->ngv * L->ndv);
    L->dax = malloc(sizeof(double) * np * L->ngv * L->ndv);
    L->kv = malloc(sizeof(double) * np * L->ngv);
    L->ks = malloc(sizeof(double) * np * L->ngv);
    for (ml = 0; ml < L->nl; ml++)
        for (kb = 0; kb < L->nsv; kb++)
            for (ig = 0; ig < L->ngv; ig++) {
                int r = ig + L->ngv * (kb + L->nsv * ml);
                if (!dkeyed(pax, "v%d,%d,%d", ig, kb, ml, L->ndv, L->vax + (size_t) r * L->ndv)
                        || !dkeyed(pax, "d%d,%d,%d", ig, kb, ml, L->ndv, L->dax + (size_t) r * L->ndv)
                        || !dkeyed1(pax, "k%d,%d,%d", ig, kb, ml, &L->kv[r])
                        || !dkeyed1(ksd, "%d,%d,%d", ig, kb, ml, &L->ks[r])) return 0;
            }
    return 1;
}

/* Unpack the table dict into L; 0 (L->tclonly) when the kernel cannot take
 * it exactly as the reference does. */
static int lut_load(Lut *L, Tcl_Obj *lut)
{
    Tcl_Obj *grid = dget(lut, "grid"), *lay = dget(lut, "layout");
    Tcl_Obj *cons = dget(lut, "constraint"), *packed = dget(lut, "packed");
    int n, i, p, nvgs, nvds, nvsb, nl, nr;
    if (!dlist(dget(grid, "vgs"), &L->ngv, &L->gv) || !dlist(dget(grid, "vds"), &L->ndv, &L->dv)
            || !dlist(dget(grid, "vsb"), &L->nsv, &L->sv) || !dlist(dget(grid, "l"), &L->nl, &L->lv)) return 0;
    if (L->ngv < 1 || L->ndv < 1 || L->nsv < 1 || L->nl < 1) return 0;
    if (!iget(lay, "nvgs", &nvgs) || !iget(lay, "nvds", &nvds) || !iget(lay, "nvsb", &nvsb)
            || !iget(lay, "n3", &L->n3) || !iget(lay, "nl", &nl)) return 0;
    if (nvgs != L->ngv || nvds != L->ndv || nvsb != L->nsv || nl != L->nl || L->n3 < 0) return 0;
    nr = nvds * nvsb;
    if (!ilist(dget(lay, "lo"), &n, &L->lo) || n != nr || !ilist(dget(lay, "hi"), &n, &L->hi) || n != nr
            || !ilist(dget(lay, "os"), &n, &L->os) || n != nr) return 0;
    /* every stored index must fall inside the packed vectors */
    for (i = 0; i < nr; i++) {
        if (L->lo[i] < 0) continue;
        if (L->hi[i] >= nvgs || L->lo[i] > L->hi[i]) return 0;
        if (L->lo[i] + nvgs * i + L->os[i] < 0 || L->hi[i] + nvgs * i + L->os[i] >= L->n3) return 0;
    }
    if (!bound_pair(cons, "vgb", L->hasb, L->bnd) || !bound_pair(cons, "vdb", L->hasb + 2, L->bnd + 2)) return 0;
    for (p = 0; p < NPAR; p++) {
        Tcl_Obj *o = dget(packed, par_names[p]);
        if (o == NULL && p >= P_GMG) continue;
        if (!dlist(o, &n, &L->par[p]) || n != L->n3 * L->nl) return 0;
    }
    if (!dlist(dget(lut, "ekv"), &n, &L->ekv) || n != nr * L->nl) return 0;
    L->lnl = malloc(sizeof(double) * L->nl);
    for (i = 0; i < L->nl; i++) L->lnl[i] = log(L->lv[i]);
    L->brk = calloc(L->nl, sizeof(int));
    if (dget(lut, "lbreak") != NULL) {
        double *b;
        int nb, q;
        if (!dlist(dget(lut, "lbreak"), &nb, &b)) return 0;
        for (i = 0; i < L->nl; i++)
            for (q = 0; q < nb; q++)
                if (fabs(L->lv[i] - b[q]) <= 1e-9 * b[q]) L->brk[i] = 1;
        free(b);
    }
    if (dget(lut, "place") != NULL) return lut_load_placed(L, lut);
    return 1;
}

/* Incomplete-grid index of (ig, jd, kb, ml), -1 when not stored
 * (query::tnode's checks). */
static int node_index(const Lut *L, int ig, int jd, int kb, int ml)
{
    int r;
    if (ig < 0 || ig >= L->ngv || jd < 0 || jd >= L->ndv || kb < 0 || kb >= L->nsv) return -1;
    if (ml < 0 || ml >= L->nl) return -1;
    r = jd + L->ndv * kb;
    if (L->lo[r] < 0 || ig < L->lo[r] || ig > L->hi[r]) return -1;
    return ig + L->ngv * r + L->os[r] + ml * L->n3;
}

/* query::tnode of the stored node X on VDS row JD, into N. */
static void tnode_make(const Lut *L, int x, int jd, double T, TNode *N)
{
    Ctx c = { L, 1, 0 };
    double id = L->par[P_ID][x], gm = L->par[P_GM][x], gds = L->par[P_GDS][x];
    double gmb = L->par[P_GMB][x], gmx = L->par[P_GMX][x], gdx = L->par[P_GDX][x];
    double gmg = L->par[P_GMG] ? L->par[P_GMG][x] : MISS;
    double vds = L->dv[jd], *v = N->v;
    int q;
    for (q = 0; q < NT; q++) v[q] = MISS;
    if (vds > 0) {
        double e = ck(&c, exp(ck(&c, -vds / T)));
        double n = ck(&c, 1.0 - e);
        v[T_F] = ck(&c, log(ck(&c, id / n)));
        v[T_R] = ck(&c, gm / id);
        v[T_SD] = ck(&c, gds / id - e / (T * n));
        v[T_B] = ck(&c, -gmb / id);
        v[T_SX] = ck(&c, (gmx - gds * v[T_R]) / id);
        v[T_RV] = v[T_SX];
        if (!IS_MISS(gmg)) v[T_RG] = ck(&c, gmg / id - v[T_R] * v[T_R]);
    } else {
        v[T_F] = ck(&c, log(ck(&c, gds * T)));
        v[T_R] = ck(&c, gmx / gds);
        v[T_SD] = ck(&c, 0.5 * gdx / gds + 0.5 / T);
    }
    v[T_GDS] = gds;
    v[T_CGG] = L->par[P_CGG][x];
    v[T_CGD] = L->par[P_CGD][x];
    v[T_CDD] = L->par[P_CDD][x];
    v[T_GMX] = gmx;
    v[T_GDX] = gdx;
    v[T_GDSB] = L->par[P_GDSB] ? L->par[P_GDSB][x] : MISS;
    N->err = c.err;
}

/* Make the transformed nodes of every stored point for thermal voltage T. */
static void lut_nodes(Lut *L, double T)
{
    int ml, kb, jd, ig;
    if (L->tn != NULL && L->T == T) return;
    if (L->tn == NULL) L->tn = malloc(sizeof(TNode) * ((size_t) L->n3 * L->nl + 1));
    L->T = T;
    for (ml = 0; ml < L->nl; ml++)
        for (kb = 0; kb < L->nsv; kb++)
            for (jd = 0; jd < L->ndv; jd++)
                for (ig = 0; ig < L->ngv; ig++) {
                    int x = node_index(L, ig, jd, kb, ml);
                    if (x >= 0) tnode_make(L, x, jd, T, &L->tn[x]);
                }
}

/* The transformed node at (ig, jd, kb, ml), NULL when not stored. */
static const TNode *tnode(const Lut *L, int ig, int jd, int kb, int ml)
{
    int x = node_index(L, ig, jd, kb, ml);
    return x < 0 ? NULL : &L->tn[x];
}

/* ---- interp.tcl kernels ----------------------------------------------- */

/* interp::limit_slopes: *S0, *S1 on [x0, x1] limited as hermite does. */
static void limit_slopes(Ctx *c, double x0, double x1, double y0, double y1, double *s0, double *s1)
{
    double d = ck(c, (y1 - y0) / ck(c, x1 - x0)), a, b, r;
    if (d == 0) {
        *s0 = 0.0;
        *s1 = 0.0;
        return;
    }
    a = ck(c, *s0 / d);
    b = ck(c, *s1 / d);
    if (a < 0) a = 0.0;
    if (b < 0) b = 0.0;
    r = ck(c, a * a + b * b);
    if (r > 9) {
        double tau = ck(c, 3.0 / ck(c, sqrt(r)));
        a = ck(c, a * tau);
        b = ck(c, b * tau);
    }
    *s0 = ck(c, a * d);
    *s1 = ck(c, b * d);
}

/* interp::hermite_free: cubic Hermite with the slopes as given. */
static double hermite_free(Ctx *c, double x0, double x1, double y0, double y1, double s0, double s1, double x)
{
    double h = ck(c, x1 - x0), t = ck(c, (x - x0) / h), t2 = ck(c, t * t), t3 = ck(c, t2 * t);
    return ck(c, (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * h * s0
              + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * h * s1);
}

/* interp::hermite: monotonicity-limited cubic Hermite. */
static double hermite(Ctx *c, double x0, double x1, double y0, double y1, double s0, double s1, double x)
{
    limit_slopes(c, x0, x1, y0, y1, &s0, &s1);
    return hermite_free(c, x0, x1, y0, y1, s0, s1, x);
}

/* interp::hermite_d: interp::hermite's cubic at X into *Y, its derivative
 * into *DY. */
static void hermite_d(Ctx *c, double x0, double x1, double y0, double y1, double s0, double s1, double x,
                      double *y, double *dy)
{
    double h, t, t2;
    limit_slopes(c, x0, x1, y0, y1, &s0, &s1);
    h = ck(c, x1 - x0);
    t = ck(c, (x - x0) / h);
    t2 = ck(c, t * t);
    *y = hermite_free(c, x0, x1, y0, y1, s0, s1, x);
    *dy = ck(c, ((6 * t2 - 6 * t) * y0 + (3 * t2 - 4 * t + 1) * h * s0
             + (-6 * t2 + 6 * t) * y1 + (3 * t2 - 2 * t) * h * s1) / h);
}

/* interp::ekv_v: v and k = i dv/di of the EKV map at normalised current I. */
static void ekv_v(Ctx *c, double i, double *v, double *k)
{
    double s = ck(c, sqrt(i)), m;
    if (s < 1e-4) {
        *v = ck(c, log(i) + s);
        *k = ck(c, 1.0 + 0.5 * s);
        return;
    }
    m = ck(c, 1.0 - exp(-s));
    *v = ck(c, 2.0 * (s + ck(c, log(m))));
    *k = ck(c, s / m);
}

/* interp::ekv_i: the inverse of ekv_v, I and K at V. */
static void ekv_i(Ctx *c, double v, double *i, double *k)
{
    double g;
    if (v < -30) {
        double u = ck(c, exp(0.5 * v));
        g = ck(c, u - 0.5 * u * u);
    } else if (v > 0) {
        g = ck(c, 0.5 * v + ck(c, log(1.0 + exp(-0.5 * v))));
    } else {
        g = ck(c, log(1.0 + exp(0.5 * v)));
    }
    *i = ck(c, g * g);
    if (g < 1e-4) *k = ck(c, 1.0 + 0.5 * g);
    else *k = ck(c, g / (1.0 - exp(-g)));
}

/* interp::ekv_hermite: ln Q and R at X through the EKV map with IS. */
static void ekv_hermite(Ctx *c, double x0, double x1, double F0, double F1, double R0, double R1,
                        double IS, double x, double *F, double *R)
{
    double v0, k0, v1, k1, v, dv, i, k;
    ekv_v(c, ck(c, exp(F0) / IS), &v0, &k0);
    ekv_v(c, ck(c, exp(F1) / IS), &v1, &k1);
    hermite_d(c, x0, x1, v0, v1, ck(c, k0 * R0), ck(c, k1 * R1), x, &v, &dv);
    ekv_i(c, v, &i, &k);
    *F = ck(c, ck(c, log(IS)) + ck(c, log(i)));
    *R = ck(c, dv / k);
}

/* interp::pslope: monotone slope at node B (A or C may be missing). */
static double pslope(Ctx *c, double xa, double ya, double xb, double yb, double xc, double yc)
{
    double h0, h1, d0, d1, w1, w2;
    if (IS_MISS(xa) || IS_MISS(ya)) return ck(c, (yc - yb) / (xc - xb));
    if (IS_MISS(xc) || IS_MISS(yc)) return ck(c, (yb - ya) / (xb - xa));
    h0 = ck(c, xb - xa);
    h1 = ck(c, xc - xb);
    d0 = ck(c, (yb - ya) / h0);
    d1 = ck(c, (yc - yb) / h1);
    if (ck(c, d0 * d1) <= 0) return 0.0;
    w1 = ck(c, 2 * h1 + h0);
    w2 = ck(c, h1 + 2 * h0);
    return ck(c, (w1 + w2) / (w1 / d0 + w2 / d1));
}

/* interp::slope3: three-point slope at node B (A or C may be missing). */
static double slope3(Ctx *c, double xa, double ya, double xb, double yb, double xc, double yc)
{
    double h0, h1;
    if (IS_MISS(xa) || IS_MISS(ya)) return ck(c, (yc - yb) / (xc - xb));
    if (IS_MISS(xc) || IS_MISS(yc)) return ck(c, (yb - ya) / (xb - xa));
    h0 = ck(c, xb - xa);
    h1 = ck(c, xc - xb);
    return ck(c, (h0 * (yc - yb) / h1 + h1 * (yb - ya) / h0) / (h0 + h1));
}

/* interp::end_slope: limited slope at X0 of the parabola through three
 * nodes, X1 and X2 on one side. */
static double end_slope(Ctx *c, double x0, double y0, double x1, double y1, double x2, double y2)
{
    double h0 = ck(c, x1 - x0), h1 = ck(c, x2 - x1), d0 = ck(c, (y1 - y0) / h0), d1 = ck(c, (y2 - y1) / h1);
    double s = ck(c, ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1));
    if (ck(c, s * d0) <= 0) return 0.0;
    if (ck(c, d0 * d1) < 0 && fabs(s) > fabs(3 * d0)) return ck(c, 3 * d0);
    return s;
}

/* interp::cubic4 on the stencil XS, YS (missing outer nodes allowed); END:
 * end_slope at a missing outer node. */
static double cubic4e(Ctx *c, const double xs[4], const double ys[4], double x, int end)
{
    double xa = IS_MISS(ys[0]) ? MISS : xs[0], xd = IS_MISS(ys[3]) ? MISS : xs[3], s0, s1;
    if (end && IS_MISS(xa) && !IS_MISS(xd)) {
        s0 = end_slope(c, xs[1], ys[1], xs[2], ys[2], xd, ys[3]);
    } else if (c->pchip) {
        s0 = pslope(c, xa, ys[0], xs[1], ys[1], xs[2], ys[2]);
    } else {
        s0 = slope3(c, xa, ys[0], xs[1], ys[1], xs[2], ys[2]);
    }
    if (end && IS_MISS(xd) && !IS_MISS(xa)) {
        s1 = end_slope(c, xs[2], ys[2], xs[1], ys[1], xa, ys[0]);
    } else if (c->pchip) {
        s1 = pslope(c, xs[1], ys[1], xs[2], ys[2], xd, ys[3]);
    } else {
        s1 = slope3(c, xs[1], ys[1], xs[2], ys[2], xd, ys[3]);
    }
    return hermite(c, xs[1], xs[2], ys[1], ys[2], s0, s1, x);
}

static double cubic4(Ctx *c, const double xs[4], const double ys[4], double x)
{
    return cubic4e(c, xs, ys, x, 0);
}

/* interp::bracket: index of the bracket of V (N values) holding X. */
static int bracket(const double *v, int n, double x)
{
    int lo = 0, hi = n - 1;
    if (n < 2) return 0;
    while (hi - lo > 1) {
        int mid = (lo + hi) / 2;
        if (x < v[mid]) hi = mid; else lo = mid;
    }
    return lo;
}

/* interp::stencil: the 4 nodes around bracket I of V, missing outside. */
static void stencil(const double *v, int n, int i, double xs[4])
{
    int a;
    for (a = 0; a < 4; a++) {
        int k = i - 1 + a;
        xs[a] = k >= 0 && k < n ? v[k] : MISS;
    }
}

/* igrid::valid with both VGS and VDS given. */
static int valid(const Lut *L, double vgs, double vds, double vsb)
{
    double e = 1e-9, vgb = vgs + vsb, vdb = vds + vsb;
    if ((L->hasb[1] && vgb > L->bnd[1] + e) || (L->hasb[0] && vgb < L->bnd[0] - e)) return 0;
    if ((L->hasb[3] && vdb > L->bnd[3] + e) || (L->hasb[2] && vdb < L->bnd[2] - e)) return 0;
    return 1;
}

/* ---- query.tcl -------------------------------------------------------- */

enum { ST_OK, ST_EMPTY, ST_ERR };

/* query::row_cubic: quantity Q of row B of the stencil T by cubic4. */
static double row_cubic(Ctx *c, double t[4][4][NT], const int have[4][4], int b, int q, const double xs[4], double vgs)
{
    double row[4];
    int a;
    for (a = 0; a < 4; a++) row[a] = have[a][b] ? t[a][b][q] : MISS;
    if (IS_MISS(row[1]) || IS_MISS(row[2])) return MISS;
    return cubic4(c, xs, row, vgs);
}

/* query::plane: {F R gds cgg cgd cdd B gsp} at (vgs, vds) on plane (kb, ml)
 * from the cell (i, j); ST_EMPTY when a cell corner is missing, ST_ERR
 * where the reference raises an error. Stencil index a + 1, b + 1. */
static int plane(Ctx *c, int i, int j, int kb, int ml, double vgs, double vds, double eta, double out[8])
{
    const Lut *L = c->L;
    double t[4][4][NT], xs[4], ys[4], x0, x1, y0, y1;
    double Fq[2], Gq[2], Gvq[2], Sq[2], Rq[2], Rvq[2], F, G, R;
    int have[4][4], a, b, logg, bi, qi;
    static const int qs[5] = { T_CGG, T_CGD, T_CDD, T_B, T_GSP };
    stencil(L->gv, L->ngv, i, xs);
    for (b = 0; b < 4; b++)
        for (a = 0; a < 4; a++) {
            const TNode *N = tnode(L, i + a - 1, j + b - 1, kb, ml);
            have[a][b] = N != NULL;
            if (N == NULL) continue;
            if (N->err) return ST_ERR;
            memcpy(t[a][b], N->v, sizeof(N->v));
        }
    if (!have[1][1] || !have[2][1] || !have[1][2] || !have[2][2]) return ST_EMPTY;
    c->err = 0;
    /* at the VDS = 0 nodes: B = dF/dVSB by three points along VSB */
    for (b = 0; b < 4; b++) {
        int jb = j + b - 1;
        if (jb < 0 || jb >= L->ndv || L->dv[jb] != 0) continue;
        for (a = 0; a < 4; a++) {
            const TNode *na, *nc;
            double fa, fc;
            if (!have[a][b]) continue;
            na = tnode(L, i + a - 1, jb, kb - 1, ml);
            if (na && na->err) return ST_ERR;
            nc = tnode(L, i + a - 1, jb, kb + 1, ml);
            if (nc && nc->err) return ST_ERR;
            fa = na ? na->v[T_F] : MISS;
            fc = nc ? nc->v[T_F] : MISS;
            if (!IS_MISS(fa) || !IS_MISS(fc)) {
                t[a][b][T_B] = slope3(c, IS_MISS(fa) ? MISS : L->sv[kb - 1], fa, L->sv[kb], t[a][b][T_F],
                                      IS_MISS(fc) ? MISS : L->sv[kb + 1], fc);
            }
        }
    }
    x0 = L->gv[i];
    x1 = L->gv[i + 1];
    y0 = L->dv[j];
    y1 = L->dv[j + 1];
    logg = t[1][1][T_GDS] > 0 && t[2][1][T_GDS] > 0 && t[1][2][T_GDS] > 0 && t[2][2][T_GDS] > 0;
    for (bi = 0; bi < 2; bi++) {
        double *n0 = t[1][bi + 1], *n1 = t[2][bi + 1];
        b = bi + 1;
        double IS = L->ekv[j + bi + L->ndv * kb + L->ndv * L->nsv * ml], Re = MISS;
        if (IS > 0 && n0[T_R] > 0 && n1[T_R] > 0) {
            ekv_hermite(c, x0, x1, n0[T_F], n1[T_F], n0[T_R], n1[T_R], IS, vgs, &Fq[bi], &Re);
        } else {
            Fq[bi] = hermite(c, x0, x1, n0[T_F], n1[T_F], n0[T_R], n1[T_R], vgs);
        }
        if (logg) {
            double l0 = ck(c, log(n0[T_GDS])), l1 = ck(c, log(n1[T_GDS]));
            double s0 = ck(c, n0[T_GMX] / n0[T_GDS]), s1 = ck(c, n1[T_GMX] / n1[T_GDS]), gl[4];
            Gq[bi] = hermite(c, x0, x1, l0, l1, s0, s1, vgs);
            for (a = 0; a < 4; a++) {
                gl[a] = have[a][b] && t[a][b][T_GDS] > 0 ? ck(c, t[a][b][T_GDX] / t[a][b][T_GDS]) : MISS;
            }
            Gvq[bi] = cubic4(c, xs, gl, vgs);
        } else {
            Gq[bi] = hermite_free(c, x0, x1, n0[T_GDS], n1[T_GDS], n0[T_GMX], n1[T_GMX], vgs);
            Gvq[bi] = row_cubic(c, t, have, b, T_GDX, xs, vgs);
        }
        if (!IS_MISS(n0[T_SX]) && !IS_MISS(n1[T_SX])) {
            Sq[bi] = hermite_free(c, x0, x1, n0[T_SD], n1[T_SD], n0[T_SX], n1[T_SX], vgs);
        } else {
            Sq[bi] = row_cubic(c, t, have, b, T_SD, xs, vgs);
        }
        if (!IS_MISS(n0[T_RG]) && !IS_MISS(n1[T_RG])) {
            Rq[bi] = hermite(c, x0, x1, n0[T_R], n1[T_R], n0[T_RG], n1[T_RG], vgs);
        } else if (!IS_MISS(Re)) {
            /* query::r_blend */
            double Rc = row_cubic(c, t, have, b, T_R, xs, vgs);
            if (IS_MISS(Rc)) {
                Rq[bi] = Re;
            } else {
                double u = ck(c, (ck(c, n0[T_R] < n1[T_R] ? n0[T_R] : n1[T_R]) * ck(c, x1 - x0) - 0.5) / 0.5), w;
                w = u > 0.0 ? u : 0.0;
                w = w < 1.0 ? w : 1.0;
                Rq[bi] = ck(c, w * Re + (1 - w) * Rc);
            }
        } else {
            Rq[bi] = row_cubic(c, t, have, b, T_R, xs, vgs);
        }
        Rvq[bi] = row_cubic(c, t, have, b, T_RV, xs, vgs);
        if (c->err) return ST_ERR;
    }
    F = hermite(c, y0, y1, Fq[0], Fq[1], Sq[0], Sq[1], vds);
    if (logg) {
        G = ck(c, exp(hermite(c, y0, y1, Gq[0], Gq[1], Gvq[0], Gvq[1], vds)));
    } else {
        G = hermite_free(c, y0, y1, Gq[0], Gq[1], Gvq[0], Gvq[1], vds);
    }
    /* R along VDS: Hermite with Rv; at a VDS = 0 end the secant slope */
    if (IS_MISS(Rvq[0]) || IS_MISS(Rvq[1])) {
        double sec = ck(c, (Rq[1] - Rq[0]) / (y1 - y0));
        if (IS_MISS(Rvq[0])) Rvq[0] = sec;
        if (IS_MISS(Rvq[1])) Rvq[1] = sec;
    }
    R = hermite(c, y0, y1, Rq[0], Rq[1], Rvq[0], Rvq[1], vds);
    /* the capacitances, B and the VSB slopes: pchip in VGS, then in VDS */
    for (b = 0; b < 4; b++)
        for (a = 0; a < 4; a++) {
            double *n = t[a][b];
            if (!have[a][b]) continue;
            n[T_GSP] = IS_MISS(n[T_GDSB]) || !(n[T_GDS] > 0) ? MISS : ck(c, (n[T_GDSB] + eta * n[T_GMX]) / n[T_GDS]);
        }
    if (c->err) return ST_ERR;
    stencil(L->dv, L->ndv, j, ys);
    out[0] = F;
    out[1] = R;
    out[2] = G;
    for (qi = 0; qi < 5; qi++) {
        double col[4];
        for (b = 0; b < 4; b++) col[b] = row_cubic(c, t, have, b, qs[qi], xs, vgs);
        out[3 + qi] = IS_MISS(col[1]) || IS_MISS(col[2]) ? MISS : cubic4(c, ys, col, vds);
    }
    return c->err ? ST_ERR : ST_OK;
}

/* query::cubic_q: quantity Q of the 4 result vectors COLS (missing entries
 * NaN) by cubic4 at X; gds (Q = 2) on ln gds where all present are > 0. */
static double cubic_q(Ctx *c, const double xs[4], double cols[4][8], int q, double x, int end)
{
    double ys[4];
    int a, pos = 1;
    for (a = 0; a < 4; a++) {
        ys[a] = cols[a][q];
        if (!(IS_MISS(ys[a]) || ys[a] > 0)) pos = 0;
    }
    if (q == 2 && pos) {
        for (a = 0; a < 4; a++) if (!IS_MISS(ys[a])) ys[a] = ck(c, log(ys[a]));
        return ck(c, exp(cubic4e(c, xs, ys, x, end)));
    }
    return cubic4e(c, xs, ys, x, end);
}

/* query::vsb_l: {F R gds cgg cgd cdd} from the VSB x L stencil of planes
 * around (k, m); ST_EMPTY is the reference's "" (eta > 0), ST_ERR its
 * errors (604 included). */
static int vsb_l(Ctx *c, int i, int j, int k, int m, double vgs, double vds, double vsb, double l,
                 double eta, double v[6], int *shift_near)
{
    const Lut *L = c->L;
    double lcol[4][8], xs[4];
    int mi, ki, q, a, b;
    for (mi = 0; mi < 4; mi++) {
        int mm = m - 1 + mi;
        double kcol[4][8], y0, y1, *p0, *p1;
        for (q = 0; q < 8; q++) lcol[mi][q] = MISS;
        if (mm < 0 || mm >= L->nl || (L->nl == 1 && mm != 0)) continue;
        /* the L stencil stops at a break: the plane beyond it is not used */
        if ((mi == 0 && L->brk[m]) || (mi == 3 && L->brk[m + 1])) continue;
        for (ki = 0; ki < 4; ki++) {
            int kk = k - 1 + ki, inner = ki == 1 || ki == 2, st;
            for (q = 0; q < 8; q++) kcol[ki][q] = MISS;
            if (kk < 0 || kk >= L->nsv) continue;
            if (eta > 0) {
                double vk;
                int ik;
                c->err = 0;
                vk = ck(c, vgs + eta * (L->sv[kk] - vsb));
                if (c->err) return ST_ERR;
                if (vk < L->gv[0] || vk > L->gv[L->ngv - 1]) {
                    if (inner) return ST_EMPTY;
                    continue;
                }
                ik = bracket(L->gv, L->ngv, vk);
                /* a shifted cell that reaches past the valid region flags
                 * the answer near */
                if (inner) {
                    for (a = 0; a < 2; a++)
                        for (b = 0; b < 2; b++) {
                            int ia = ik + a < L->ngv - 1 ? ik + a : L->ngv - 1;
                            int jb = j + b < L->ndv - 1 ? j + b : L->ndv - 1;
                            if (!valid(L, L->gv[ia], L->dv[jb], L->sv[kk])) *shift_near = 1;
                        }
                }
                /* the reference catches a plane's error: the plane is missing */
                st = plane(c, ik, j, kk, mm, vk, vds, eta, kcol[ki]);
                if (st != ST_OK) {
                    for (q = 0; q < 8; q++) kcol[ki][q] = MISS;
                    if (inner) return ST_EMPTY;
                }
            } else {
                st = plane(c, i, j, kk, mm, vgs, vds, 0.0, kcol[ki]);
                if (st == ST_ERR) return ST_ERR;
                if (st == ST_EMPTY) for (q = 0; q < 8; q++) kcol[ki][q] = MISS;
            }
        }
        c->err = 0;
        if (L->nsv == 1) {
            memcpy(lcol[mi], kcol[1], sizeof(kcol[1]));
            continue;
        }
        if (IS_MISS(kcol[1][0]) || IS_MISS(kcol[2][0])) return ST_ERR;  /* error 604 */
        stencil(L->sv, L->nsv, k, xs);
        /* Hermite in VSB with the slopes along the path; pchip where a slope
         * is missing, and for the rest */
        p0 = kcol[1];
        p1 = kcol[2];
        y0 = xs[1];
        y1 = xs[2];
        if (!IS_MISS(p0[6]) && !IS_MISS(p1[6])) {
            double s0 = ck(c, p0[6] + eta * p0[1]), s1 = ck(c, p1[6] + eta * p1[1]);
            lcol[mi][0] = hermite(c, y0, y1, p0[0], p1[0], s0, s1, vsb);
        } else {
            lcol[mi][0] = cubic_q(c, xs, kcol, 0, vsb, 0);
        }
        lcol[mi][1] = cubic_q(c, xs, kcol, 1, vsb, 0);
        if (IS_MISS(p0[7]) || IS_MISS(p1[7]) || !(p0[2] > 0) || !(p1[2] > 0)) {
            lcol[mi][2] = cubic_q(c, xs, kcol, 2, vsb, 0);
        } else {
            double l0 = ck(c, log(p0[2])), l1 = ck(c, log(p1[2]));
            lcol[mi][2] = ck(c, exp(hermite(c, y0, y1, l0, l1, p0[7], p1[7], vsb)));
        }
        for (q = 3; q < 6; q++) lcol[mi][q] = cubic_q(c, xs, kcol, q, vsb, 0);
        if (c->err) return ST_ERR;
    }
    if (L->nl == 1) {
        memcpy(v, lcol[1], sizeof(double) * 6);
        return IS_MISS(v[0]) ? ST_EMPTY : ST_OK;
    }
    stencil(L->lnl, L->nl, m, xs);
    c->err = 0;
    for (q = 0; q < 6; q++) v[q] = cubic_q(c, xs, lcol, q, ck(c, log(l)), 1);
    return c->err ? ST_ERR : ST_OK;
}

/* query::body_slope: eta = gmb/gm at the nearest stored node, in [0, 1.5];
 * NaN when the reference raises. */
static double body_slope(Ctx *c, int i, int j, int k, int m, double vgs, double vsb)
{
    const Lut *L = c->L;
    int ia = i, ka = k, ja = j, x;
    double gm, gmb, r;
    if (i + 1 < L->ngv && vgs - L->gv[i] > L->gv[i + 1] - vgs) ia++;
    if (k + 1 < L->nsv && vsb - L->sv[k] > L->sv[k + 1] - vsb) ka++;
    if (L->dv[j] == 0 && j + 1 < L->ndv) ja++;
    x = node_index(L, ia, ja, ka, m);
    if (x < 0) return 0.0;
    gm = L->par[P_GM][x];
    gmb = L->par[P_GMB][x];
    if (!(gm > 0) || !(gmb > 0)) return 0.0;
    r = ck(c, gmb / gm);
    return r < 1.5 ? r : 1.5;
}

/* query::point: OUT = {id gm gds cgg cgd cdd gmid}, *NEAR the flag;
 * 0 when the point is left to the Tcl reference. */
static int point(Ctx *c, double vgs, double vds, double vsb, double l, double T, double scale,
                 double out[7], int *near)
{
    const Lut *L = c->L;
    const double *g[4] = { L->gv, L->dv, L->sv, L->lv };
    const int ng[4] = { L->ngv, L->ndv, L->nsv, L->nl };
    double vq[4] = { vgs, vds, vsb, l }, v[6], e, id;
    int d, i, j, k, m, a, b, cc, shift_near = 0, st = ST_EMPTY;
    double eta;
    for (d = 0; d < 4; d++) {
        if (vq[d] < g[d][0] - 1e-12 || vq[d] > g[d][ng[d] - 1] + 1e-12) return 0;   /* 602 */
    }
    if (!valid(L, vgs, vds, vsb)) return 0;                                          /* 603 */
    i = bracket(L->gv, L->ngv, vgs);
    j = bracket(L->dv, L->ndv, vds);
    k = bracket(L->sv, L->nsv, vsb);
    m = bracket(L->lnl, L->nl, log(l));
    /* near: a corner of the cell is stored but not valid */
    *near = 0;
    for (a = 0; a < 2; a++)
        for (b = 0; b < 2; b++)
            for (cc = 0; cc < 2; cc++) {
                int ia = i + a < L->ngv - 1 ? i + a : L->ngv - 1;
                int jb = j + b < L->ndv - 1 ? j + b : L->ndv - 1;
                int kc = k + cc < L->nsv - 1 ? k + cc : L->nsv - 1;
                if (!valid(L, L->gv[ia], L->dv[jb], L->sv[kc])) *near = 1;
            }
    c->err = 0;
    eta = body_slope(c, i, j, k, m, vgs, vsb);
    if (c->err) return 0;
    if (eta > 0) {
        st = vsb_l(c, i, j, k, m, vgs, vds, vsb, l, eta, v, &shift_near);
        if (st == ST_ERR) return 0;
        if (st == ST_OK && shift_near) *near = 1;
    }
    if (st != ST_OK) {
        st = vsb_l(c, i, j, k, m, vgs, vds, vsb, l, 0.0, v, &shift_near);
        if (st != ST_OK) return 0;
    }
    c->err = 0;
    e = ck(c, exp(ck(c, -vds / T)));
    id = ck(c, exp(v[0]) * (1.0 - e) * scale);
    out[0] = id;
    out[1] = ck(c, v[1] * id);
    out[2] = ck(c, v[2] * scale);
    out[3] = ck(c, v[3] * scale);
    out[4] = ck(c, v[4] * scale);
    out[5] = ck(c, v[5] * scale);
    out[6] = v[1];
    return !c->err;
}

/* ---- placed tables (queryp.tcl, place.tcl) ----------------------------- */

/* x ** 2 as Tcl's expr takes it (pow: the compiler must not make it x * x,
 * which rounds differently) */
static double tcl_sq(double x)
{
    static volatile double two = 2.0;
    return pow(x, two);
}

/* Row index of VGS node IG of plane (KB, ML) in the per-node arrays. */
static inline int prow(const Lut *L, int ig, int kb, int ml)
{
    return ig + L->ngv * (kb + L->nsv * ml);
}

/* query::tnode_p of the stored node X at (ig, jd, kb, ml), into N. */
static void pnode_make(const Lut *L, int x, int ig, int jd, int kb, int ml, double T, PNode *N)
{
    Ctx c = { L, 1, 0 };
    double id = L->par[P_ID][x], gm = L->par[P_GM][x], gds = L->par[P_GDS][x];
    double gmb = L->par[P_GMB][x], gmx = L->par[P_GMX][x], gdx = L->par[P_GDX][x];
    double gmg = L->par[P_GMG] ? L->par[P_GMG][x] : MISS;
    double gdsb = L->par[P_GDSB] ? L->par[P_GDSB][x] : MISS;
    double vds, P, *v = N->v;
    int q;
    for (q = 0; q < NQ; q++) v[q] = MISS;
    if (L->knee) {
        int r = prow(L, ig, kb, ml);
        vds = L->vax[(size_t) r * L->ndv + jd];
        P = ck(&c, L->dax[(size_t) r * L->ndv + jd] * L->ks[r]);
    } else {
        vds = L->dv[jd];
        P = 0.0;
    }
    if (vds > 0) {
        double e = ck(&c, exp(ck(&c, -vds / T)));
        double n = ck(&c, 1.0 - e);
        v[T_F] = ck(&c, log(ck(&c, id / n)));
        v[T_R] = ck(&c, gm / id);
        v[T_SD] = ck(&c, gds / id - e / (T * n));
        v[T_B] = ck(&c, -gmb / id);
        v[T_SX] = ck(&c, (gmx - gds * v[T_R]) / id);
        v[T_RV] = v[T_SX];
        if (!IS_MISS(gmg)) v[T_RG] = ck(&c, gmg / id - v[T_R] * v[T_R]);
        v[Q_SDD] = ck(&c, gdx / id - ck(&c, tcl_sq(ck(&c, gds / id))) + e / ck(&c, tcl_sq(ck(&c, T * n))));
    } else {
        v[T_F] = ck(&c, log(ck(&c, gds * T)));
        v[T_R] = ck(&c, gmx / gds);
        v[T_SD] = ck(&c, 0.5 * gdx / gds + 0.5 / T);
        if (!IS_MISS(gdsb) && gds > 0) v[T_B] = ck(&c, gdsb / gds);
        v[Q_SDD] = 0.0;
    }
    v[T_GDS] = gds;
    v[T_CGG] = L->par[P_CGG][x];
    v[T_CGD] = L->par[P_CGD][x];
    v[T_CDD] = L->par[P_CDD][x];
    v[T_GMX] = gmx;
    v[T_GDX] = gdx;
    v[T_GDSB] = gdsb;
    v[Q_P] = P;
    v[Q_VDS] = vds;
    N->err = c.err;
}

/* Make the placed nodes of every stored point for thermal voltage T. */
static void lut_pnodes(Lut *L, double T)
{
    int ml, kb, jd, ig;
    if (L->pn != NULL && L->T == T) return;
    if (L->pn == NULL) L->pn = malloc(sizeof(PNode) * ((size_t) L->n3 * L->nl + 1));
    L->T = T;
    for (ml = 0; ml < L->nl; ml++)
        for (kb = 0; kb < L->nsv; kb++)
            for (jd = 0; jd < L->ndv; jd++)
                for (ig = 0; ig < L->ngv; ig++) {
                    int x = node_index(L, ig, jd, kb, ml);
                    if (x >= 0) pnode_make(L, x, ig, jd, kb, ml, T, &L->pn[x]);
                }
}

/* place::asinh. */
static double asinh_t(Ctx *c, double x)
{
    if (x < 0) return ck(c, -ck(c, log(ck(c, -x + ck(c, sqrt(ck(c, x * x + 1.0)))))));
    return ck(c, log(ck(c, x + ck(c, sqrt(ck(c, x * x + 1.0))))));
}

/* A knee VDS axis (place::vds_axis) worked out node by node: the grid's
 * VDS axis VREF with nodes 1..LAST-1 solved in order (each from the one
 * before), so a caller may stop at the nodes it reads. */
typedef struct {
    int last, done;             /* nodes 1..done solved (done >= last - 1: all) */
    double vk, top, dl, a0, a1, lb, v;
    double *out;                /* ndv values; unsolved entries hold VREF's */
} Axis;

/* place::vds_axis's set-up for knee voltage VK and node LAST into A (OUT,
 * ndv values, receives the nodes). */
static void axis_init(Ctx *c, const Lut *L, int last, double vk, Axis *A, double *out)
{
    A->out = out;
    A->last = last;
    A->vk = vk;
    A->done = 0;
    A->v = 0.0;
    memcpy(out, L->dv, sizeof(double) * L->ndv);
    if (last < 2) {
        A->done = L->ndv;
        return;
    }
    A->top = L->dv[last];
    A->dl = ck(c, L->vbeta * vk);
    A->a0 = asinh_t(c, ck(c, -vk / A->dl));
    A->a1 = asinh_t(c, ck(c, (A->top - vk) / A->dl));
    A->lb = ck(c, log(ck(c, 1.0 + A->top / L->vc0)));
}

/* Solve the nodes of A up to index IDX (place::vds_axis's loop). */
static void axis_upto(Ctx *c, const Lut *L, Axis *A, int idx)
{
    double lam = L->vlam, c0 = L->vc0, vk = A->vk, top = A->top, dl = A->dl, a0 = A->a0, a1 = A->a1, lb = A->lb;
    int last = A->last, k, it;
    for (k = A->done + 1; k <= idx && k < last; k++) {
        double v = A->v, u = (double) k / last, lo = v, hi = top;
        double m = ck(c, v + (top - v) / (last - k + 1));
        /* Newton on w(v) = u, kept inside the bracket [lo, hi] by bisection */
        for (it = 0; it < 100; it++) {
            double z = ck(c, (m - vk) / dl), w, dw, n;
            w = ck(c, lam * (ck(c, log(ck(c, z + ck(c, sqrt(ck(c, z * z + 1.0)))))) - a0) / (a1 - a0)
                   + (1.0 - lam) * ck(c, log(ck(c, 1.0 + m / c0))) / lb - u);
            if (w < 0) lo = m; else hi = m;
            dw = ck(c, lam / (a1 - a0) / (dl * ck(c, sqrt(ck(c, 1.0 + z * z)))) + (1.0 - lam) / ((c0 + m) * lb));
            n = ck(c, m - w / dw);
            if (n <= lo || n >= hi) n = ck(c, 0.5 * (lo + hi));
            if (fabs(n - m) < 1e-14 || hi - lo < 1e-14) {
                m = n;
                break;
            }
            m = n;
        }
        A->v = m;
        A->out[k] = m;
        A->done = k;
    }
}

/* Can no node of A raise an error (a NaN) in the reference? True where the
 * set-up's terms are finite and within bounds that keep every Newton step
 * finite (z^2 finite, z + sqrt(z^2 + 1) > 0, dw finite and positive); then
 * the nodes nobody reads may be left unsolved. */
static int axis_safe(const Lut *L, const Axis *A)
{
    if (A->last < 2) return 1;
    return isfinite(A->vk) && A->vk >= 1e-6 && A->vk <= 1e6 && A->top > 0 && A->top <= 1e6
        && L->vc0 >= 1e-6 && L->vc0 <= 1e6 && L->vlam > 0 && L->vlam <= 1 && L->vbeta >= 1e-6 && L->vbeta <= 1e6
        && isfinite(A->a0) && isfinite(A->a1) && A->a1 - A->a0 >= 1e-12 && isfinite(A->lb) && A->lb >= 1e-12;
}

/* interp::bracket on the axis A, solving the nodes it reads. */
static int axis_bracket(Ctx *c, const Lut *L, Axis *A, double x)
{
    int lo = 0, hi = L->ndv - 1;
    if (L->ndv < 2) return 0;
    while (hi - lo > 1) {
        int mid = (lo + hi) / 2;
        axis_upto(c, L, A, mid);
        if (x < A->out[mid]) hi = mid; else lo = mid;
    }
    return lo;
}

/* query::qnodes: the query's VDS nodes on plane (kb, ml) at VGS in bracket
 * I of the plane's VGS axis (YS) and their VGS slopes (PS, from
 * place::vds_axis_dlnvk), solved only as far as read: Q keeps the state. */
typedef struct {
    int lazy, knee, pdone;
    Axis y, p, m;               /* the axis at Vk, Vk + e, Vk - e */
    double vk, e, dlc;
    double *ys, *ps;
} QNodes;

/* Set up Q at (kb, ml, i, vgs) with YS, PS, PP, PM (ndv values each) for
 * the nodes, their slopes and the two shifted axes. Without knee VDS or
 * where an axis could raise, everything is worked out at once, as the
 * reference does. */
static void qnodes(Ctx *c, int kb, int ml, int i, double vgs, QNodes *Q, double *ys, double *ps, double *pp,
                   double *pm)
{
    const Lut *L = c->L;
    const double *gv = L->gax + (size_t) (kb + L->nsv * ml) * L->ngv;
    int r = prow(L, i, kb, ml), last, q;
    double lc;
    Q->ys = ys;
    Q->ps = ps;
    Q->knee = L->knee;
    Q->lazy = 0;
    Q->pdone = 1;
    if (!L->knee) {
        memcpy(ys, L->dv, sizeof(double) * L->ndv);
        for (q = 0; q < L->ndv; q++) ps[q] = 0.0;
        return;
    }
    last = L->vlast[kb];
    hermite_d(c, gv[i], gv[i + 1], L->kv[r], L->kv[r + 1], L->ks[r], L->ks[r + 1], vgs, &lc, &Q->dlc);
    Q->vk = ck(c, exp(lc));
    Q->e = ck(c, 1e-4 * Q->vk);
    axis_init(c, L, last, Q->vk, &Q->y, ys);
    axis_init(c, L, last, ck(c, Q->vk + Q->e), &Q->p, pp);
    axis_init(c, L, last, ck(c, Q->vk - Q->e), &Q->m, pm);
    if (!c->err && isfinite(Q->dlc) && axis_safe(L, &Q->y) && axis_safe(L, &Q->p) && axis_safe(L, &Q->m)) {
        Q->lazy = 1;
        Q->pdone = 0;
        return;
    }
    axis_upto(c, L, &Q->y, L->ndv);
    axis_upto(c, L, &Q->p, L->ndv);
    axis_upto(c, L, &Q->m, L->ndv);
    for (q = 0; q < L->ndv; q++) ps[q] = ck(c, ck(c, (pp[q] - pm[q]) / (2.0 * Q->e) * Q->vk) * Q->dlc);
}

/* The bracket of VDS among the query's nodes (solving what it reads, and
 * the stencil around it). */
static int qnodes_bracket(Ctx *c, QNodes *Q, double vds)
{
    const Lut *L = c->L;
    int j;
    if (!Q->lazy) return bracket(Q->ys, L->ndv, vds);
    j = axis_bracket(c, L, &Q->y, vds);
    axis_upto(c, L, &Q->y, j + 2);
    return j;
}

/* The VGS slope of the query's node J (place::vds_axis_dlnvk times the
 * slope of ln Vk), solving the shifted axes as far as J. */
static double qnodes_p(Ctx *c, QNodes *Q, int j)
{
    const Lut *L = c->L;
    if (!Q->pdone) {
        axis_upto(c, L, &Q->p, j);
        axis_upto(c, L, &Q->m, j);
        return ck(c, ck(c, (Q->p.out[j] - Q->m.out[j]) / (2.0 * Q->e) * Q->vk) * Q->dlc);
    }
    return Q->ps[j];
}

/* query::ivalid: is index point (ig, jd, kb) inside the valid region? */
static int ivalid(const Lut *L, int ig, int jd, int kb)
{
    int r;
    if (jd < 0 || jd >= L->ndv || kb < 0 || kb >= L->nsv) return 0;
    r = jd + L->ndv * kb;
    return L->vlo[r] >= 0 && ig >= L->vlo[r] && ig <= L->vhi[r];
}

/* query::row_cubic on the placed stencil. */
static double prow_cubic(Ctx *c, double t[4][4][NQ], const int have[4][4], int b, int q, const double xs[4], double vgs)
{
    double row[4];
    int a;
    for (a = 0; a < 4; a++) row[a] = have[a][b] ? t[a][b][q] : MISS;
    if (IS_MISS(row[1]) || IS_MISS(row[2])) return MISS;
    return cubic4(c, xs, row, vgs);
}

/* query::plane_p: {F R gds cgg cgd cdd B gsp} at (vgs, vds) on placed plane
 * (kb, ml), the cell's indices in *IC, *JC; ST_EMPTY where the reference
 * returns "" or raises (vsb_l_p catches both alike). Stencil index a + 1,
 * b + 1. */
static int plane_p(Ctx *cx, int kb, int ml, double vgs, double vds, double T, double eta, double out[8],
                   int *ic, int *jc)
{
    const Lut *L = cx->L;
    const double *gv = L->gax + (size_t) (kb + L->nsv * ml) * L->ngv;
    double t[4][4][NQ], xs[4], ys[4], x0, x1, h, yq[L->ndv], Pq[L->ndv], pp[L->ndv], pm[L->ndv], y0, y1;
    QNodes Q;
    double Fq[2], Gq[2], Gvq[2], Sq[2], Rq[2], Rvq[2], F, G, R;
    int have[4][4], a, b, bi, qi, i, j, logg, nvds = L->ndv, nr = L->ndv * L->nsv;
    static const int qs[5] = { T_CGG, T_CGD, T_CDD, T_B, Q_GSP };
    Ctx cc = *cx, *c = &cc;
    c->err = 0;
    if (vgs < gv[0] - 1e-12 || vgs > gv[L->ngv - 1] + 1e-12) return ST_EMPTY;
    i = bracket(gv, L->ngv, vgs);
    if (i + 1 >= L->ngv) return ST_EMPTY;
    stencil(gv, L->ngv, i, xs);
    x0 = gv[i];
    x1 = gv[i + 1];
    h = ck(c, x1 - x0);
    qnodes(c, kb, ml, i, vgs, &Q, yq, Pq, pp, pm);
    if (c->err) return ST_EMPTY;
    j = qnodes_bracket(c, &Q, vds);
    stencil(yq, nvds, j, ys);
    for (b = 0; b < 4; b++)
        for (a = 0; a < 4; a++) {
            int x = node_index(L, i + a - 1, j + b - 1, kb, ml);
            have[a][b] = x >= 0;
            if (x < 0) continue;
            if (L->pn[x].err) return ST_EMPTY;
            memcpy(t[a][b], L->pn[x].v, sizeof(L->pn[x].v));
        }
    if (!have[1][1] || !have[2][1] || !have[1][2] || !have[2][2]) return ST_EMPTY;
    logg = t[1][1][T_GDS] > 0 && t[2][1][T_GDS] > 0 && t[1][2][T_GDS] > 0 && t[2][2][T_GDS] > 0;
    for (bi = 0; bi < 2; bi++) {
        double *n0 = t[1][bi + 1], *n1 = t[2][bi + 1], Fp0, Fp1, IS, Re = MISS;
        b = bi + 1;
        /* path slopes along the u-line */
        Fp0 = ck(c, n0[T_R] + n0[T_SD] * n0[Q_P]);
        Fp1 = ck(c, n1[T_R] + n1[T_SD] * n1[Q_P]);
        IS = L->ekv[j + bi + nvds * kb + nr * ml];
        if (IS > 0 && Fp0 > 0 && Fp1 > 0) {
            ekv_hermite(c, x0, x1, n0[T_F], n1[T_F], Fp0, Fp1, IS, vgs, &Fq[bi], &Re);
        } else {
            Fq[bi] = hermite(c, x0, x1, n0[T_F], n1[T_F], Fp0, Fp1, vgs);
        }
        if (!IS_MISS(n0[T_SX]) && !IS_MISS(n1[T_SX])) {
            Sq[bi] = hermite_free(c, x0, x1, n0[T_SD], n1[T_SD], ck(c, n0[T_SX] + n0[Q_SDD] * n0[Q_P]),
                                  ck(c, n1[T_SX] + n1[Q_SDD] * n1[Q_P]), vgs);
        } else {
            Sq[bi] = prow_cubic(c, t, have, b, T_SD, xs, vgs);
        }
        if (logg) {
            double l0 = ck(c, log(n0[T_GDS])), l1 = ck(c, log(n1[T_GDS])), gl[4];
            double s0 = ck(c, (n0[T_GMX] + n0[T_GDX] * n0[Q_P]) / n0[T_GDS]);
            double s1 = ck(c, (n1[T_GMX] + n1[T_GDX] * n1[Q_P]) / n1[T_GDS]);
            Gq[bi] = hermite(c, x0, x1, l0, l1, s0, s1, vgs);
            for (a = 0; a < 4; a++) {
                gl[a] = have[a][b] && t[a][b][T_GDS] > 0 ? ck(c, t[a][b][T_GDX] / t[a][b][T_GDS]) : MISS;
            }
            Gvq[bi] = cubic4(c, xs, gl, vgs);
        } else {
            Gq[bi] = hermite_free(c, x0, x1, n0[T_GDS], n1[T_GDS], ck(c, n0[T_GMX] + n0[T_GDX] * n0[Q_P]),
                                  ck(c, n1[T_GMX] + n1[T_GDX] * n1[Q_P]), vgs);
            Gvq[bi] = prow_cubic(c, t, have, b, T_GDX, xs, vgs);
        }
        if (!IS_MISS(n0[T_RG]) && !IS_MISS(n1[T_RG])) {
            double rv0 = IS_MISS(n0[T_RV]) ? 0.0 : n0[T_RV], rv1 = IS_MISS(n1[T_RV]) ? 0.0 : n1[T_RV];
            Rq[bi] = hermite(c, x0, x1, n0[T_R], n1[T_R], ck(c, n0[T_RG] + rv0 * n0[Q_P]),
                             ck(c, n1[T_RG] + rv1 * n1[Q_P]), vgs);
        } else if (!IS_MISS(Re)) {
            /* the EKV cubic's slope is the path derivative of F: less Sd P;
             * query::r_blend */
            double Rs = ck(c, Re - Sq[bi] * qnodes_p(c, &Q, j + bi)), Rc = prow_cubic(c, t, have, b, T_R, xs, vgs);
            if (IS_MISS(Rc)) {
                Rq[bi] = Rs;
            } else {
                double u = ck(c, (ck(c, n0[T_R] < n1[T_R] ? n0[T_R] : n1[T_R]) * h - 0.5) / 0.5), w;
                w = u > 0.0 ? u : 0.0;
                w = w < 1.0 ? w : 1.0;
                Rq[bi] = ck(c, w * Rs + (1 - w) * Rc);
            }
        } else {
            Rq[bi] = prow_cubic(c, t, have, b, T_R, xs, vgs);
        }
        Rvq[bi] = prow_cubic(c, t, have, b, T_RV, xs, vgs);
        if (c->err) return ST_EMPTY;
    }
    y0 = yq[j];
    y1 = yq[j + 1];
    F = hermite(c, y0, y1, Fq[0], Fq[1], Sq[0], Sq[1], vds);
    if (logg) {
        double m0 = y0 > 1e-3 ? y0 : 1e-3, i0, i1, imin;
        i0 = ck(c, ck(c, exp(Fq[0])) * ck(c, 1.0 - ck(c, exp(ck(c, -m0 / T)))));
        i1 = ck(c, ck(c, exp(Fq[1])) * ck(c, 1.0 - ck(c, exp(ck(c, -y1 / T)))));
        imin = i0 < i1 ? i0 : i1;
        if (imin > c->imin) {
            G = ck(c, exp(hermite_free(c, y0, y1, Gq[0], Gq[1], Gvq[0], Gvq[1], vds)));
        } else {
            G = ck(c, exp(hermite(c, y0, y1, Gq[0], Gq[1], Gvq[0], Gvq[1], vds)));
        }
    } else {
        G = hermite_free(c, y0, y1, Gq[0], Gq[1], Gvq[0], Gvq[1], vds);
    }
    if (IS_MISS(Rvq[0]) || IS_MISS(Rvq[1])) {
        double sec = ck(c, (Rq[1] - Rq[0]) / (y1 - y0));
        if (IS_MISS(Rvq[0])) Rvq[0] = sec;
        if (IS_MISS(Rvq[1])) Rvq[1] = sec;
    }
    R = hermite(c, y0, y1, Rq[0], Rq[1], Rvq[0], Rvq[1], vds);
    for (b = 0; b < 4; b++)
        for (a = 0; a < 4; a++) {
            double *n = t[a][b];
            if (!have[a][b]) continue;
            n[Q_GSP] = IS_MISS(n[T_GDSB]) || !(n[T_GDS] > 0) ? MISS : ck(c, (n[T_GDSB] + eta * n[T_GMX]) / n[T_GDS]);
        }
    if (c->err) return ST_EMPTY;
    out[0] = F;
    out[1] = R;
    out[2] = G;
    for (qi = 0; qi < 5; qi++) {
        double col[4];
        for (b = 0; b < 4; b++) col[b] = prow_cubic(c, t, have, b, qs[qi], xs, vgs);
        out[3 + qi] = IS_MISS(col[1]) || IS_MISS(col[2]) ? MISS : cubic4(c, ys, col, vds);
    }
    *ic = i;
    *jc = j;
    return c->err ? ST_EMPTY : ST_OK;
}

/* query::body_slope_p: eta = gmb/gm at the stored node nearest to (vgs,
 * vsb) on plane (k or k + 1, m), in [0, 1.5]. */
static double body_slope_p(Ctx *c, int k, int m, double vgs, double vds, double vsb)
{
    const Lut *L = c->L;
    const double *gv, *dv;
    int ka = k, i, ia, ja, x;
    double gm, gmb, r;
    if (k + 1 < L->nsv && ck(c, vsb - L->sv[k]) > ck(c, L->sv[k + 1] - vsb)) ka++;
    gv = L->gax + (size_t) (ka + L->nsv * m) * L->ngv;
    i = bracket(gv, L->ngv, vgs);
    ia = i;
    if (i + 1 < L->ngv && ck(c, vgs - gv[i]) > ck(c, gv[i + 1] - vgs)) ia++;
    dv = L->knee ? L->vax + (size_t) prow(L, ia, ka, m) * L->ndv : L->dv;
    ja = bracket(dv, L->ndv, vds);
    if (dv[ja] == 0 && ja + 1 < L->ndv) ja++;
    x = node_index(L, ia, ja, ka, m);
    if (x < 0) return 0.0;
    gm = L->par[P_GM][x];
    gmb = L->par[P_GMB][x];
    if (!(gm > 0) || !(gmb > 0)) return 0.0;
    r = ck(c, gmb / gm);
    return r < 1.5 ? r : 1.5;
}

/* query::vsb_l_p: {F R gds cgg cgd cdd} from the VSB x L stencil of placed
 * planes around (k, m); ST_EMPTY is the reference's "" (eta > 0), ST_ERR
 * its errors (604 included). *NEAR is set when an inner cell reaches a
 * stored point outside the valid region. */
static int vsb_l_p(Ctx *c, int k, int m, double vgs, double vds, double vsb, double l, double T, double eta,
                   double v[6], int *near)
{
    const Lut *L = c->L;
    double lcol[4][8], xs[4];
    int mi, ki, q, a, b;
    c->err = 0;
    for (mi = 0; mi < 4; mi++) {
        int mm = m - 1 + mi;
        double kcol[4][8], y0, y1, *p0, *p1;
        for (q = 0; q < 8; q++) lcol[mi][q] = MISS;
        if (mm < 0 || mm >= L->nl || (L->nl == 1 && mm != 0)) continue;
        if ((mi == 0 && L->brk[m]) || (mi == 3 && L->brk[m + 1])) continue;
        for (ki = 0; ki < 4; ki++) {
            int kk = k - 1 + ki, inner = ki == 1 || ki == 2, ic, jc;
            double vk;
            for (q = 0; q < 8; q++) kcol[ki][q] = MISS;
            if (kk < 0 || kk >= L->nsv) continue;
            vk = ck(c, vgs + eta * (L->sv[kk] - vsb));
            if (c->err) return ST_ERR;
            if (plane_p(c, kk, mm, vk, vds, T, eta, kcol[ki], &ic, &jc) != ST_OK) {
                for (q = 0; q < 8; q++) kcol[ki][q] = MISS;
                if (inner && eta > 0) return ST_EMPTY;
                if (inner) return ST_ERR;   /* error 604 */
                continue;
            }
            if (inner && (mm == m || mm == m + 1)) {
                for (a = 0; a < 2; a++)
                    for (b = 0; b < 2; b++)
                        if (!ivalid(L, ic + a, jc + b, kk)) *near = 1;
            }
        }
        if (L->nsv == 1) {
            memcpy(lcol[mi], kcol[1], sizeof(kcol[1]));
            continue;
        }
        stencil(L->sv, L->nsv, k, xs);
        p0 = kcol[1];
        p1 = kcol[2];
        y0 = xs[1];
        y1 = xs[2];
        if (!IS_MISS(p0[6]) && !IS_MISS(p1[6])) {
            double s0 = ck(c, p0[6] + eta * p0[1]), s1 = ck(c, p1[6] + eta * p1[1]);
            lcol[mi][0] = hermite(c, y0, y1, p0[0], p1[0], s0, s1, vsb);
        } else {
            lcol[mi][0] = cubic_q(c, xs, kcol, 0, vsb, 0);
        }
        lcol[mi][1] = cubic_q(c, xs, kcol, 1, vsb, 0);
        if (IS_MISS(p0[7]) || IS_MISS(p1[7]) || !(p0[2] > 0) || !(p1[2] > 0)) {
            lcol[mi][2] = cubic_q(c, xs, kcol, 2, vsb, 0);
        } else {
            double l0 = ck(c, log(p0[2])), l1 = ck(c, log(p1[2]));
            lcol[mi][2] = ck(c, exp(hermite(c, y0, y1, l0, l1, p0[7], p1[7], vsb)));
        }
        for (q = 3; q < 6; q++) lcol[mi][q] = cubic_q(c, xs, kcol, q, vsb, 0);
        if (c->err) return ST_ERR;
    }
    if (L->nl == 1) {
        memcpy(v, lcol[1], sizeof(double) * 6);
        return IS_MISS(v[0]) ? ST_ERR : ST_OK;
    }
    stencil(L->lnl, L->nl, m, xs);
    for (q = 0; q < 6; q++) v[q] = cubic_q(c, xs, lcol, q, ck(c, log(l)), 1);
    return c->err ? ST_ERR : ST_OK;
}

/* query::point_p: OUT = {id gm gds cgg cgd cdd gmid}, *NEAR the flag;
 * 0 when the point is left to the Tcl reference. */
static int point_p(Ctx *c, double vgs, double vds, double vsb, double l, double T, double scale,
                   double out[7], int *near)
{
    const Lut *L = c->L;
    const double *g[4] = { L->gv, L->dv, L->sv, L->lv };
    const int ng[4] = { L->ngv, L->ndv, L->nsv, L->nl };
    double vq[4] = { vgs, vds, vsb, l }, v[6], e, id, eta;
    int d, k, m, st = ST_EMPTY;
    for (d = 0; d < 4; d++) {
        if (vq[d] < g[d][0] - 1e-12 || vq[d] > g[d][ng[d] - 1] + 1e-12) return 0;   /* 602 */
    }
    if (!valid(L, vgs, vds, vsb)) return 0;                                          /* 603 */
    k = bracket(L->sv, L->nsv, vsb);
    m = bracket(L->lnl, L->nl, log(l));
    c->err = 0;
    eta = body_slope_p(c, k, m, vgs, vds, vsb);
    if (c->err) return 0;
    *near = 0;
    if (eta > 0) {
        st = vsb_l_p(c, k, m, vgs, vds, vsb, l, T, eta, v, near);
        if (st == ST_ERR) return 0;
    }
    if (st != ST_OK) {
        *near = 0;
        st = vsb_l_p(c, k, m, vgs, vds, vsb, l, T, 0.0, v, near);
        if (st != ST_OK) return 0;
    }
    c->err = 0;
    e = ck(c, exp(ck(c, -vds / T)));
    id = ck(c, exp(v[0]) * (1.0 - e) * scale);
    out[0] = id;
    out[1] = ck(c, v[1] * id);
    out[2] = ck(c, v[2] * scale);
    out[3] = ck(c, v[3] * scale);
    out[4] = ck(c, v[4] * scale);
    out[5] = ck(c, v[5] * scale);
    out[6] = v[1];
    return !c->err;
}

/* ---- the command ------------------------------------------------------ */

/* The cache entry of LUT (made on first use); drops entries whose object
 * only the cache still holds. */
static Lut *lut_lookup(Cache *C, Tcl_Obj *lut)
{
    Tcl_HashSearch s;
    Tcl_HashEntry *h;
    Lut *L;
    int isnew;
    for (h = Tcl_FirstHashEntry(&C->luts, &s); h != NULL; h = Tcl_NextHashEntry(&s)) {
        L = Tcl_GetHashValue(h);
        if (L->key != lut && L->key->refCount <= 1) {
            Tcl_DeleteHashEntry(h);
            lut_free(L);
        }
    }
    h = Tcl_CreateHashEntry(&C->luts, (char *) lut, &isnew);
    if (!isnew) return Tcl_GetHashValue(h);
    L = calloc(1, sizeof(Lut));
    L->key = lut;
    Tcl_IncrRefCount(lut);
    L->tclonly = !lut_load(L, lut);
    Tcl_SetHashValue(h, L);
    return L;
}

static int QueryMosCmd(ClientData cd, Tcl_Interp *ip, int objc, Tcl_Obj *const objv[])
{
    Cache *C = cd;
    Lut *L;
    Tcl_Obj *res, *empty, *flag[3];
    int n = 0, pchip, p, d, tclonly = 0, *okp;
    double T, scale, imin = 0.0, *qv;
    if (objc != 9) {
        Tcl_WrongNumArgs(ip, 1, objv, "lut T scale pchip vgs vds vsb l");
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(ip, objv[2], &T) != TCL_OK || Tcl_GetDoubleFromObj(ip, objv[3], &scale) != TCL_OK
            || Tcl_GetBooleanFromObj(ip, objv[4], &pchip) != TCL_OK) return TCL_ERROR;
    for (d = 0; d < 4; d++) {
        int m;
        if (Tcl_ListObjLength(ip, objv[5 + d], &m) != TCL_OK) return TCL_ERROR;
        if (d == 0) n = m;
        if (m != n) {
            Tcl_SetObjResult(ip, Tcl_NewStringObj("coordinate lists differ in length", -1));
            return TCL_ERROR;
        }
    }
    /* the table first: unpacking it may change the internal form of an
     * object the coordinate lists share (a query at a node value), so the
     * coordinates are read after it, each list at once */
    L = lut_lookup(C, objv[1]);
    qv = malloc(sizeof(double) * 4 * (n ? n : 1));
    okp = malloc(sizeof(int) * (n ? n : 1));
    for (p = 0; p < n; p++) okp[p] = 1;
    for (d = 0; d < 4; d++) {
        Tcl_Obj **el;
        int m;
        if (Tcl_ListObjGetElements(ip, objv[5 + d], &m, &el) != TCL_OK || m != n) {
            free(qv);
            free(okp);
            if (m != n) Tcl_SetObjResult(ip, Tcl_NewStringObj("coordinate lists differ in length", -1));
            return TCL_ERROR;
        }
        for (p = 0; p < n; p++) {
            double *q = &qv[4 * p + d];
            if (Tcl_GetDoubleFromObj(NULL, el[p], q) != TCL_OK || isnan(*q)) okp[p] = 0;
        }
    }
    if (!L->tclonly && L->placed) {
        /* the placed query's switch for the free Hermite on ln gds */
        Tcl_Obj *o = Tcl_GetVar2Ex(ip, "::apexgrid::query::gds_free_imin", NULL, TCL_GLOBAL_ONLY);
        if (o == NULL || Tcl_GetDoubleFromObj(NULL, o, &imin) != TCL_OK) tclonly = 1;
        else lut_pnodes(L, T);
    } else if (!L->tclonly) {
        lut_nodes(L, T);
    }
    res = Tcl_NewListObj(0, NULL);
    empty = Tcl_NewObj();
    flag[0] = Tcl_NewStringObj("ok", -1);
    flag[1] = Tcl_NewStringObj("near", -1);
    flag[2] = Tcl_NewStringObj("tcl", -1);
    Tcl_IncrRefCount(empty);
    for (d = 0; d < 3; d++) Tcl_IncrRefCount(flag[d]);
    for (p = 0; p < n; p++) {
        double *q = &qv[4 * p], out[7];
        int near = 0, ok = !L->tclonly && !tclonly && okp[p], r;
        Ctx c = { L, pchip, 0, imin };
        if (ok && L->placed) ok = point_p(&c, q[0], q[1], q[2], q[3], T, scale, out, &near);
        else if (ok) ok = point(&c, q[0], q[1], q[2], q[3], T, scale, out, &near);
        Tcl_ListObjAppendElement(NULL, res, flag[ok ? near : 2]);
        for (r = 0; r < 7; r++) Tcl_ListObjAppendElement(NULL, res, ok ? Tcl_NewDoubleObj(out[r]) : empty);
    }
    free(qv);
    free(okp);
    Tcl_DecrRefCount(empty);
    for (d = 0; d < 3; d++) Tcl_DecrRefCount(flag[d]);
    Tcl_SetObjResult(ip, res);
    return TCL_OK;
}

static void QueryMosDelete(ClientData cd)
{
    Cache *C = cd;
    Tcl_HashSearch s;
    Tcl_HashEntry *h;
    for (h = Tcl_FirstHashEntry(&C->luts, &s); h != NULL; h = Tcl_NextHashEntry(&s)) lut_free(Tcl_GetHashValue(h));
    Tcl_DeleteHashTable(&C->luts);
    free(C);
}

void Apexgrid_mosquery_Register(Tcl_Interp *ip)
{
    Cache *C = malloc(sizeof(Cache));
    Tcl_InitHashTable(&C->luts, TCL_ONE_WORD_KEYS);
    Tcl_CreateObjCommand(ip, "::apexgrid_c::query_mos", QueryMosCmd, C, QueryMosDelete);
}
