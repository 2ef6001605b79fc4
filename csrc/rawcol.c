/*
 * rawcol.c - C kernel for apex-grid: ::apexgrid_c::raw_columns PATH
 *
 * Drop-in fast version of apexgrid::ngspice::raw_columns_tcl (and read_raw)
 * in lib/apexgrid/ngspice.tcl. Reads an ngspice binary raw file and returns
 * the dict {names {...} npoints P columns {{...} ...}} with the same values
 * the Tcl reference gives. The header is parsed with the same rules as the
 * Tcl regexps (\s is Tcl's [[:space:]] over bytes read in binary mode, \d is
 * 0-9), and the data are native-order doubles, as with `binary scan d*`.
 * Any malformed input gives TCL_ERROR with a short message.
 */

#include <tcl.h>
#include <string.h>
#include <math.h>
#include <stdlib.h>

/* Tcl regexp \s for a byte read in binary mode (char U+0000..U+00FF). */
static int is_sp(unsigned char c)
{
    return (c >= 9 && c <= 13) || c == ' ' || c == 0x85 || c == 0xA0;
}

static int is_dig(unsigned char c)
{
    return c >= '0' && c <= '9';
}

static const unsigned char *find(const unsigned char *hay, size_t hlen,
                                 const char *needle, size_t nlen)
{
    size_t i;
    if (nlen > hlen) return NULL;
    for (i = 0; i + nlen <= hlen; i++) {
        if (hay[i] == (unsigned char)needle[0]
                && memcmp(hay + i, needle, nlen) == 0) {
            return hay + i;
        }
    }
    return NULL;
}

/* Leftmost match of LABEL\s*(\d+) in h[0..hlen); sets *dig, *dlen. */
static int match_number(const unsigned char *h, size_t hlen, const char *label,
                        const unsigned char **dig, size_t *dlen)
{
    size_t llen = strlen(label), off = 0;
    const unsigned char *p;
    while ((p = find(h + off, hlen - off, label, llen)) != NULL) {
        const unsigned char *q = p + llen, *end = h + hlen;
        while (q < end && is_sp(*q)) q++;
        if (q < end && is_dig(*q)) {
            const unsigned char *s = q;
            while (q < end && is_dig(*q)) q++;
            *dig = s;
            *dlen = (size_t)(q - s);
            return 1;
        }
        off = (size_t)(p - h) + 1;
    }
    return 0;
}

/* Does Flags:\s*real match anywhere in h? */
static int match_real(const unsigned char *h, size_t hlen)
{
    size_t off = 0;
    const unsigned char *p;
    while ((p = find(h + off, hlen - off, "Flags:", 6)) != NULL) {
        const unsigned char *q = p + 6, *end = h + hlen;
        while (q < end && is_sp(*q)) q++;
        if ((size_t)(end - q) >= 4 && memcmp(q, "real", 4) == 0) return 1;
        off = (size_t)(p - h) + 1;
    }
    return 0;
}

/* Tcl string object from bytes taken as chars U+0000..U+00FF. */
static Tcl_Obj *latin1_obj(const unsigned char *s, size_t n)
{
    Tcl_DString ds;
    Tcl_Obj *o;
    size_t i;
    char buf[TCL_UTF_MAX + 1];
    Tcl_DStringInit(&ds);
    for (i = 0; i < n; i++) {
        if (s[i] == 0 || s[i] >= 0x80) {
            int k = Tcl_UniCharToUtf(s[i], buf);
            Tcl_DStringAppend(&ds, buf, k);
        } else {
            Tcl_DStringAppend(&ds, (const char *)s + i, 1);
        }
    }
    o = Tcl_NewStringObj(Tcl_DStringValue(&ds), Tcl_DStringLength(&ds));
    Tcl_DStringFree(&ds);
    return o;
}

/* Parse a digit string the way Tcl expr reads it (8.6: leading 0 = octal). */
static int parse_count(const unsigned char *s, size_t n, Tcl_WideInt *out)
{
    Tcl_Obj *o = Tcl_NewStringObj((const char *)s, (int)n);
    int ok;
    Tcl_IncrRefCount(o);
    ok = Tcl_GetWideIntFromObj(NULL, o, out) == TCL_OK && *out >= 0;
    Tcl_DecrRefCount(o);
    return ok;
}

static int fail(Tcl_Interp *interp, Tcl_Obj *data, const char *msg)
{
    if (data) Tcl_DecrRefCount(data);
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("raw_columns: %s", msg));
    return TCL_ERROR;
}

/* A parsed raw file: DATA holds the bytes (one reference), D the first
 * double, NAMES the variable names (one reference), NPOBJ the point count
 * as written (one reference). */
typedef struct {
    Tcl_Obj *data, *names, *npObj;
    const unsigned char *d;
    Tcl_WideInt nvar, npt;
} RawFile;

static void raw_free(RawFile *r)
{
    Tcl_DecrRefCount(r->data);
    Tcl_DecrRefCount(r->names);
    Tcl_DecrRefCount(r->npObj);
}

/* Read and check PATH (the rules of read_raw in ngspice.tcl); on failure
 * the interp result holds "raw_columns: ..." and nothing is kept. */
static int raw_open(Tcl_Interp *interp, Tcl_Obj *path, RawFile *r)
{
    Tcl_Channel chan;
    Tcl_Obj *data, *names, *npObj;
    const unsigned char *buf, *h, *pos, *line, *end, *dig;
    int len, nnames = 0;
    size_t hlen, dlen, avail;
    Tcl_WideInt nvar, npt;
    int in = 0;

    chan = Tcl_FSOpenFileChannel(interp, path, "rb", 0);
    if (chan == NULL) {
        Tcl_ResetResult(interp);
        return fail(interp, NULL, "cannot open file");
    }
    data = Tcl_NewObj();
    Tcl_IncrRefCount(data);
    if (Tcl_ReadChars(chan, data, -1, 0) < 0) {
        Tcl_Close(NULL, chan);
        return fail(interp, data, "read error");
    }
    Tcl_Close(NULL, chan);
    buf = Tcl_GetByteArrayFromObj(data, &len);

    pos = find(buf, (size_t)len, "Binary:\n", 8);
    if (pos == NULL) return fail(interp, data, "no Binary: line");
    h = buf;
    hlen = (size_t)(pos - buf);

    if (!match_number(h, hlen, "No. Variables:", &dig, &dlen)
            || !parse_count(dig, dlen, &nvar)) {
        return fail(interp, data, "bad No. Variables");
    }
    if (!match_number(h, hlen, "No. Points:", &dig, &dlen)
            || !parse_count(dig, dlen, &npt)) {
        return fail(interp, data, "bad No. Points");
    }
    npObj = Tcl_NewStringObj((const char *)dig, (int)dlen);
    Tcl_IncrRefCount(npObj);
    if (!match_real(h, hlen)) {
        Tcl_DecrRefCount(npObj);
        return fail(interp, data, "not a real raw file");
    }

    /* Variable names: lines after "Variables:" matching ^\s+\d+\s+(\S+). */
    names = Tcl_NewListObj(0, NULL);
    Tcl_IncrRefCount(names);
    end = h + hlen;
    for (line = h; line <= end; ) {
        const unsigned char *le = memchr(line, '\n', (size_t)(end - line));
        const unsigned char *q, *s;
        if (le == NULL) le = end;
        if ((size_t)(le - line) >= 10 && memcmp(line, "Variables:", 10) == 0) {
            in = 1;
        } else if (in) {
            q = line;
            while (q < le && is_sp(*q)) q++;
            if (q > line && q < le && is_dig(*q)) {
                while (q < le && is_dig(*q)) q++;
                s = q;
                while (q < le && is_sp(*q)) q++;
                if (q > s && q < le && !is_sp(*q)) {
                    s = q;
                    while (q < le && !is_sp(*q)) q++;
                    Tcl_ListObjAppendElement(NULL, names, latin1_obj(s, (size_t)(q - s)));
                    nnames++;
                }
            }
        }
        line = le + 1;
    }

    avail = ((size_t)len - hlen - 8) / 8;
    if ((Tcl_WideInt)nnames != nvar || nvar == 0
            || npt > (Tcl_WideInt)(avail / (size_t)nvar)
            || npt > 0x7fffffff) {
        Tcl_DecrRefCount(names);
        Tcl_DecrRefCount(npObj);
        return fail(interp, data, nvar == 0 ? "no variables"
                    : (Tcl_WideInt)nnames != nvar ? "variable count mismatch"
                    : "data too short");
    }
    r->data = data;
    r->names = names;
    r->npObj = npObj;
    r->d = pos + 8;
    r->nvar = nvar;
    r->npt = npt;
    return TCL_OK;
}

static double raw_value(const RawFile *r, Tcl_WideInt i, Tcl_WideInt j)
{
    double v;
    memcpy(&v, r->d + 8 * (size_t)(i * r->nvar + j), sizeof v);
    return v;
}

static int RawColumnsCmd(ClientData cd, Tcl_Interp *interp, int objc,
                         Tcl_Obj *const objv[])
{
    RawFile r;
    Tcl_Obj *columns, *result, *nonfinite, **cols = NULL, **vals;
    Tcl_WideInt nvar, npt, i, j;
    (void)cd;

    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "path");
        return TCL_ERROR;
    }
    if (raw_open(interp, objv[1], &r) != TCL_OK) return TCL_ERROR;
    nvar = r.nvar;
    npt = r.npt;

    /* Point-major data into one list per variable. */
    {
        Tcl_WideInt badpt = -1, badvar = -1;
        cols = (Tcl_Obj **)ckalloc(sizeof(Tcl_Obj *) * (size_t)npt * (size_t)nvar + 1);
        for (i = 0; i < npt; i++) {
            for (j = 0; j < nvar; j++) {
                double v = raw_value(&r, i, j);
                if (badpt < 0 && !isfinite(v)) { badpt = i; badvar = j; }
                cols[j * npt + i] = Tcl_NewDoubleObj(v);
            }
        }
        columns = Tcl_NewListObj(0, NULL);
        for (j = 0; j < nvar; j++) {
            vals = cols + j * npt;
            Tcl_ListObjAppendElement(NULL, columns, Tcl_NewListObj((int)npt, vals));
        }
        ckfree((char *)cols);
        nonfinite = Tcl_NewListObj(0, NULL);
        if (badpt >= 0) {
            Tcl_ListObjAppendElement(NULL, nonfinite, Tcl_NewWideIntObj(badpt));
            Tcl_ListObjAppendElement(NULL, nonfinite, Tcl_NewWideIntObj(badvar));
        }
    }

    result = Tcl_NewDictObj();
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("names", -1), r.names);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("npoints", -1), r.npObj);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("columns", -1), columns);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("nonfinite", -1), nonfinite);
    raw_free(&r);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

int Apexgrid_glitch_Register(Tcl_Interp *ip);
void Apexgrid_rangecode_Register(Tcl_Interp *ip);
/*
 * ::apexgrid_c::raw_collect PATH NVAR EGS EDS VB SEGS
 *
 * The success path of one sweep file in apexgrid::sweep::collect (its Tcl
 * reference): the file must hold NVAR variables and |EGS| x |EDS| points,
 * every value finite, and the last three variables (v(g), v(d), v(b)) of
 * row k within 1e-6 of EGS(k mod |EGS|), EDS(k div |EGS|) and VB. Returns
 * the list of variables 1 .. NVAR-4, each cut to the rows of SEGS (flat
 * {offset count ...}) and concatenated. Returns "" when anything is off, so
 * the caller runs the Tcl reference, which raises the error it names.
 */
static int RawCollectCmd(ClientData cd, Tcl_Interp *interp, int objc,
                         Tcl_Obj *const objv[])
{
    RawFile r;
    Tcl_Obj **egsv, **edsv, **segv, *out, **buf;
    int negs, neds, nseg, s, total = 0;
    Tcl_WideInt nvar, npt, i, j, k;
    double vb, *eg = NULL, *ed = NULL;
    (void)cd;

    if (objc != 7) {
        Tcl_WrongNumArgs(interp, 1, objv, "path nvar egs eds vb segs");
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(interp, objv[2], &nvar) != TCL_OK
            || Tcl_ListObjGetElements(interp, objv[3], &negs, &egsv) != TCL_OK
            || Tcl_ListObjGetElements(interp, objv[4], &neds, &edsv) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[5], &vb) != TCL_OK
            || Tcl_ListObjGetElements(interp, objv[6], &nseg, &segv) != TCL_OK) {
        return TCL_ERROR;
    }
    if (nvar < 5 || negs < 1 || nseg % 2) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("raw_collect: bad arguments", -1));
        return TCL_ERROR;
    }
    if (raw_open(interp, objv[1], &r) != TCL_OK) {
        Tcl_ResetResult(interp);
        return TCL_OK;
    }
    npt = r.npt;
    if (r.nvar != nvar || npt != (Tcl_WideInt)negs * neds) goto fallback;
    eg = (double *)ckalloc(sizeof(double) * (size_t)(negs + neds));
    ed = eg + negs;
    for (k = 0; k < negs; k++) {
        if (Tcl_GetDoubleFromObj(interp, egsv[k], &eg[k]) != TCL_OK) goto error;
    }
    for (k = 0; k < neds; k++) {
        if (Tcl_GetDoubleFromObj(interp, edsv[k], &ed[k]) != TCL_OK) goto error;
    }
    for (s = 0; s < nseg; s += 2) {
        int o, n;
        if (Tcl_GetIntFromObj(interp, segv[s], &o) != TCL_OK
                || Tcl_GetIntFromObj(interp, segv[s + 1], &n) != TCL_OK) goto error;
        if (o < 0 || n < 0 || (Tcl_WideInt)o + n > npt) goto fallback;
        total += n;
    }
    for (i = 0; i < npt; i++) {
        for (j = 0; j < nvar; j++) {
            if (!isfinite(raw_value(&r, i, j))) goto fallback;
        }
        if (!(fabs(raw_value(&r, i, nvar - 3) - eg[i % negs]) <= 1e-6)
                || !(fabs(raw_value(&r, i, nvar - 2) - ed[i / negs]) <= 1e-6)
                || !(fabs(raw_value(&r, i, nvar - 1) - vb) <= 1e-6)) goto fallback;
    }
    out = Tcl_NewListObj(0, NULL);
    buf = (Tcl_Obj **)ckalloc(sizeof(Tcl_Obj *) * (size_t)total + 1);
    for (j = 1; j <= nvar - 4; j++) {
        int m = 0;
        for (s = 0; s < nseg; s += 2) {
            int o, n, q;
            Tcl_GetIntFromObj(NULL, segv[s], &o);
            Tcl_GetIntFromObj(NULL, segv[s + 1], &n);
            for (q = 0; q < n; q++) buf[m++] = Tcl_NewDoubleObj(raw_value(&r, o + q, j));
        }
        Tcl_ListObjAppendElement(NULL, out, Tcl_NewListObj(total, buf));
    }
    ckfree((char *)buf);
    ckfree((char *)eg);
    raw_free(&r);
    Tcl_SetObjResult(interp, out);
    return TCL_OK;
fallback:
    if (eg) ckfree((char *)eg);
    raw_free(&r);
    Tcl_ResetResult(interp);
    return TCL_OK;
error:
    ckfree((char *)eg);
    raw_free(&r);
    return TCL_ERROR;
}

int Apexgrid_c_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) {
        return TCL_ERROR;
    }
    if (Tcl_FindNamespace(interp, "::apexgrid_c", NULL, 0) == NULL
            && Tcl_CreateNamespace(interp, "::apexgrid_c", NULL, NULL) == NULL) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::apexgrid_c::raw_columns", RawColumnsCmd,
                         NULL, NULL);
    Apexgrid_glitch_Register(interp);
    Apexgrid_rangecode_Register(interp);
    Tcl_CreateObjCommand(interp, "::apexgrid_c::raw_collect", RawCollectCmd,
                         NULL, NULL);
    return Tcl_PkgProvide(interp, "apexgrid_c", "0.1");
}
