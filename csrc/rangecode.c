/*
 * Adaptive binary range coder for the residuals of the lut table files
 * (store.tcl, format apexgrid-lut 3): ::apexgrid_c::rc_encode LIST and
 * ::apexgrid_c::rc_decode BYTES N. The Tcl procs store::rc_encode and
 * store::rc_decode are the reference; both write and read the same bytes.
 *
 * The coder is LZMA's: 32-bit range, 11-bit probabilities adapted by 1/32,
 * carry through a cache byte. A residual r is coded as: zero flag; sign;
 * the bit length k of |r| - 1 ... as a unary code; then the k - 1 bits
 * under the leading one. Zero flag, sign and unary bits take their
 * probability from one of 8 contexts, the bit length of |r1| + |r2| (the
 * two residuals before it); mantissa bits from (k, bit position).
 */
#include <tcl.h>
#include <stdint.h>
#include <string.h>

#define NCTX 8
#define KMAX 17
#define PROB_INIT 1024

typedef struct {
    uint16_t zero[NCTX], sign[NCTX], unary[NCTX][KMAX], mant[KMAX][KMAX];
} Model;

static void model_init(Model *m)
{
    uint16_t *p = (uint16_t *) m;
    size_t i, n = sizeof(Model) / sizeof(uint16_t);
    for (i = 0; i < n; i++) p[i] = PROB_INIT;
}

static int bitlen(uint32_t x)
{
    int k = 0;
    while (x) { k++; x >>= 1; }
    return k;
}

static int context(int64_t r1, int64_t r2)
{
    uint64_t s = (uint64_t) (r1 < 0 ? -r1 : r1) + (uint64_t) (r2 < 0 ? -r2 : r2);
    int k = 0;
    while (s && k < NCTX - 1) { k++; s >>= 1; }
    return k;
}

typedef struct {
    uint64_t low;
    uint32_t range;
    uint8_t cache;
    uint64_t cache_size;
    Tcl_DString *out;
} Enc;

static void enc_byte(Enc *e, unsigned char b)
{
    Tcl_DStringAppend(e->out, (const char *) &b, 1);
}

static void shift_low(Enc *e)
{
    if ((uint32_t) e->low < 0xFF000000u || (e->low >> 32) != 0) {
        uint8_t carry = (uint8_t) (e->low >> 32);
        uint8_t temp = e->cache;
        do {
            enc_byte(e, (unsigned char) (temp + carry));
            temp = 0xFF;
        } while (--e->cache_size != 0);
        e->cache = (uint8_t) (e->low >> 24);
    }
    e->cache_size++;
    e->low = (e->low & 0x00FFFFFFu) << 8;
}

static void enc_bit(Enc *e, uint16_t *p, int bit)
{
    uint32_t bound = (e->range >> 11) * (*p);
    if (!bit) {
        e->range = bound;
        *p += (2048 - *p) >> 5;
    } else {
        e->low += bound;
        e->range -= bound;
        *p -= *p >> 5;
    }
    while (e->range < (1u << 24)) {
        e->range <<= 8;
        shift_low(e);
    }
}

typedef struct {
    uint32_t range, code;
    const unsigned char *in;
    int n, pos;
    int over;
} Dec;

static unsigned char dec_byte(Dec *d)
{
    if (d->pos < d->n) return d->in[d->pos++];
    d->over = 1;
    return 0;
}

static int dec_bit(Dec *d, uint16_t *p)
{
    uint32_t bound = (d->range >> 11) * (*p);
    int bit;
    if (d->code < bound) {
        d->range = bound;
        *p += (2048 - *p) >> 5;
        bit = 0;
    } else {
        d->code -= bound;
        d->range -= bound;
        *p -= *p >> 5;
        bit = 1;
    }
    while (d->range < (1u << 24)) {
        d->range <<= 8;
        d->code = (d->code << 8) | dec_byte(d);
    }
    return bit;
}

static void encode_one(Enc *e, Model *m, int64_t r, int c)
{
    uint32_t a, v;
    int k, i;
    enc_bit(e, &m->zero[c], r != 0);
    if (r == 0) return;
    enc_bit(e, &m->sign[c], r < 0);
    a = (uint32_t) (r < 0 ? -r : r);
    k = bitlen(a);                 /* 1..17 */
    for (i = 1; i < k; i++) enc_bit(e, &m->unary[c][i - 1], 1);
    if (k < KMAX) enc_bit(e, &m->unary[c][k - 1], 0);
    v = a - (1u << (k - 1));
    for (i = k - 2; i >= 0; i--) enc_bit(e, &m->mant[k - 1][i], (v >> i) & 1);
}

static int64_t decode_one(Dec *d, Model *m, int c)
{
    uint32_t v = 0;
    int k, i, neg;
    if (!dec_bit(d, &m->zero[c])) return 0;
    neg = dec_bit(d, &m->sign[c]);
    k = 1;
    while (k < KMAX && dec_bit(d, &m->unary[c][k - 1])) k++;
    for (i = k - 2; i >= 0; i--) v |= (uint32_t) dec_bit(d, &m->mant[k - 1][i]) << i;
    v += 1u << (k - 1);
    return neg ? -(int64_t) v : (int64_t) v;
}

/* rc_encode LIST: the bytes of the residuals LIST (integers, |r| < 2^17). */
static int RcEncodeCmd(ClientData cd, Tcl_Interp *ip, int objc, Tcl_Obj *const objv[])
{
    Tcl_Obj **elems;
    int n, i;
    Model m;
    Enc e;
    Tcl_DString ds;
    int64_t r1 = 0, r2 = 0;
    if (objc != 2) {
        Tcl_WrongNumArgs(ip, 1, objv, "list");
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(ip, objv[1], &n, &elems) != TCL_OK) return TCL_ERROR;
    model_init(&m);
    Tcl_DStringInit(&ds);
    e.low = 0;
    e.range = 0xFFFFFFFFu;
    e.cache = 0;
    e.cache_size = 1;
    e.out = &ds;
    for (i = 0; i < n; i++) {
        Tcl_WideInt w;
        if (Tcl_GetWideIntFromObj(ip, elems[i], &w) != TCL_OK) {
            Tcl_DStringFree(&ds);
            return TCL_ERROR;
        }
        if (w >= (1 << 17) || w <= -(1 << 17)) {
            Tcl_DStringFree(&ds);
            Tcl_SetObjResult(ip, Tcl_ObjPrintf("residual %" TCL_LL_MODIFIER "d out of range", (long long) w));
            return TCL_ERROR;
        }
        encode_one(&e, &m, (int64_t) w, context(r1, r2));
        r2 = r1;
        r1 = (int64_t) w;
    }
    for (i = 0; i < 5; i++) shift_low(&e);
    Tcl_SetObjResult(ip, Tcl_NewByteArrayObj((const unsigned char *) Tcl_DStringValue(&ds), Tcl_DStringLength(&ds)));
    Tcl_DStringFree(&ds);
    return TCL_OK;
}

/* rc_decode BYTES N: the N residuals coded in BYTES, or an error when the
 * bytes run out before N residuals. */
static int RcDecodeCmd(ClientData cd, Tcl_Interp *ip, int objc, Tcl_Obj *const objv[])
{
    int n, i, len;
    Model m;
    Dec d;
    Tcl_Obj *out;
    int64_t r1 = 0, r2 = 0;
    if (objc != 3) {
        Tcl_WrongNumArgs(ip, 1, objv, "bytes n");
        return TCL_ERROR;
    }
    d.in = Tcl_GetByteArrayFromObj(objv[1], &len);
    if (Tcl_GetIntFromObj(ip, objv[2], &n) != TCL_OK) return TCL_ERROR;
    model_init(&m);
    d.n = len;
    d.pos = 0;
    d.over = 0;
    d.range = 0xFFFFFFFFu;
    d.code = 0;
    for (i = 0; i < 5; i++) d.code = (d.code << 8) | dec_byte(&d);
    out = Tcl_NewListObj(0, NULL);
    for (i = 0; i < n; i++) {
        int64_t r = decode_one(&d, &m, context(r1, r2));
        if (d.over) {
            Tcl_DecrRefCount(out);
            Tcl_SetObjResult(ip, Tcl_NewStringObj("range-coded block ends early", -1));
            return TCL_ERROR;
        }
        Tcl_ListObjAppendElement(ip, out, Tcl_NewWideIntObj((Tcl_WideInt) r));
        r2 = r1;
        r1 = r;
    }
    Tcl_SetObjResult(ip, out);
    return TCL_OK;
}

void Apexgrid_rangecode_Register(Tcl_Interp *ip)
{
    Tcl_CreateObjCommand(ip, "::apexgrid_c::rc_encode", RcEncodeCmd, NULL, NULL);
    Tcl_CreateObjCommand(ip, "::apexgrid_c::rc_decode", RcDecodeCmd, NULL, NULL);
}
