/*
 * ngspice 45 keeps a failed Newton iterate when it retries a time point, and PSP103 has no
 * voltage limiting, so one runaway iterate at a clock edge ends the run with "timestep too
 * small". Preloaded, this restarts a rejected point from the last accepted one and limits and
 * clamps iterates. A run in which an accepted point was itself changed exits 1.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* osdi 0.4 as loaded by ngspice 45 */
typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct { SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state; uint32_t flags; } SimInfo;
typedef struct { char *name, *units, *residual_units; uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off; bool is_flow; } Node;
typedef struct {
    char *name; uint32_t num_nodes, num_terminals; Node *nodes;
    uint32_t num_jacobian_entries; void *jacobian_entries;
    uint32_t num_collapsible; void *collapsible; uint32_t collapsed_offset;
    void *noise_sources; uint32_t num_noise_src;
    uint32_t num_params, num_instance_params, num_opvars; void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset;
    uint32_t num_states, state_idx_off, bound_step_offset, instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    uint32_t (*eval)(void *, void *, void *, SimInfo *);
} Descriptor;
typedef struct { uint32_t kind; char *name; } Handle;
typedef uint32_t (*eval_fn)(void *, void *, void *, SimInfo *);

#define CALC_RESIST_RESIDUAL 1u
#define CALC_REACT_RESIDUAL 2u
#define NSLOT 16
static Descriptor *slot_desc[NSLOT];
static eval_fn slot_eval[NSLOT];
static int nslots;

enum { LOAD_NONE, LOAD_DC, LOAD_SMALL_SIGNAL, LOAD_TRAN };
enum { KEPT, LIMITED, CLAMPED, NAN_REPLACED };
static const char *change_word[] = {"kept", "limited", "clamped", "NaN replaced"};

typedef struct { int changed, node, kind; double from, to, time; } Changes;

static double g_lo = -1.5, g_hi = 4.8, g_dv = 1.0;
static int g_restore = 1, g_verbose;
static void *g_first;                 /* first OSDI instance loaded in every CKTload */
static int *g_idx; static int g_n, g_cap;   /* unknowns that are OSDI node voltages */
static char *g_seen; static int g_size, g_max;
static double *g_prev, *g_acc, *g_last, *g_good;
static char **g_owner; static const char **g_port; static bool *g_internal;
static double g_t = -1;
static int g_load = LOAD_NONE;
static Changes g_changes;
static long n_restore, n_limit, n_clamp, n_nan, n_accepted;

static void grow(int idx) {
    if (idx < g_size) return;
    int nn = 2 * idx + 64;
    g_seen = realloc(g_seen, nn);
    g_prev = realloc(g_prev, nn * sizeof(double)); g_acc = realloc(g_acc, nn * sizeof(double));
    g_last = realloc(g_last, nn * sizeof(double)); g_good = realloc(g_good, nn * sizeof(double));
    g_owner = realloc(g_owner, nn * sizeof(char *)); g_port = realloc(g_port, nn * sizeof(char *));
    g_internal = realloc(g_internal, nn * sizeof(bool));
    for (int k = g_size; k < nn; k++) {
        g_seen[k] = 0; g_prev[k] = g_acc[k] = g_last[k] = NAN; g_good[k] = 0.0;
        g_owner[k] = NULL; g_port[k] = NULL; g_internal[k] = false;
    }
    g_size = nn;
}

static void add_node(int idx, const Handle *owner, const char *port, bool internal) {
    if (idx <= 0) return;               /* 0 is ground */
    grow(idx);
    if (g_seen[idx]) return;
    g_seen[idx] = 1;
    if (owner && owner->name) g_owner[idx] = strdup(owner->name);
    g_port[idx] = port; g_internal[idx] = internal;
    if (idx > g_max) g_max = idx;
    if (g_n == g_cap) { g_cap = 2 * g_cap + 64; g_idx = realloc(g_idx, g_cap * sizeof(int)); }
    g_idx[g_n++] = idx;
}

static void describe(char *text, size_t size, int idx) {
    if (idx < g_size && g_owner[idx] && g_port[idx]) {
        /* ngspice names an internal node instance#node, and a terminal by its net, which no device sees */
        if (g_internal[idx]) snprintf(text, size, "%d (%s#%s)", idx, g_owner[idx], g_port[idx]);
        else snprintf(text, size, "%d (terminal %s of %s)", idx, g_port[idx], g_owner[idx]);
    } else {
        snprintf(text, size, "%d (on no OSDI device)", idx);
    }
}

static void counters(void) {
    if (g_verbose && g_n)
        fprintf(stderr, "osdi_guard: nodes=%d restores=%ld limited=%ld clamped=%ld nan=%ld accepted=%ld\n",
                g_n, n_restore, n_limit, n_clamp, n_nan, n_accepted);
}

static void fail(const char *what) {
    char node[512];
    counters();
    describe(node, sizeof node, g_changes.node);
    fprintf(stderr, "osdi_guard: %s: node %s %s from %.9g to %.9g V", what, node,
            change_word[g_changes.kind], g_changes.from, g_changes.to);
    if (g_changes.changed > 1) fprintf(stderr, ", and %d more nodes changed", g_changes.changed - 1);
    fprintf(stderr, "\n");
    fflush(NULL);
    _exit(EXIT_FAILURE);
}

static void check_accepted(const char *point) {
    n_accepted++;
    if (!g_changes.changed) return;
    char what[128];
    if (g_changes.time >= 0) snprintf(what, sizeof what, "accepted %s at time %.9g s changed", point, g_changes.time);
    else snprintf(what, sizeof what, "accepted %s changed", point);
    fail(what);
}

static void note_change(int i, int kind, double from, double to) {
    Changes *c = &g_changes;
    c->changed++;
    double size = isnan(from) ? INFINITY : fabs(to - from);
    double worst = c->kind == NAN_REPLACED ? INFINITY : fabs(c->to - c->from);
    if (c->changed == 1 || size > worst) { c->node = i; c->kind = kind; c->from = from; c->to = to; }
}

/*
 * ngspice evaluates OSDI devices at CKTrhsOld (prev_solve). niiter returns on convergence
 * without swapping CKTrhs and CKTrhsOld, so the point that ngspice accepts is the iterate of
 * its last load, as this guard left it. each call records what it changed, and the record is
 * judged once its point is known to be accepted: by a transient attempt at a later time, by
 * the first transient load after the operating point, by the small-signal load after a DC
 * operating point, or at exit.
 */
static void guard(double *x, SimInfo *info) {
    int load = (info->flags & CALC_REACT_RESIDUAL) ? LOAD_TRAN
             : (info->flags & CALC_RESIST_RESIDUAL) ? LOAD_DC : LOAD_SMALL_SIGNAL;

    /* judge the last iterate of the point just left */
    if (load == LOAD_TRAN && info->abstime != g_t) {
        if (g_t >= 0 && info->abstime > g_t) {
            check_accepted("time point");
            memcpy(g_acc + 1, g_last + 1, g_max * sizeof(double));
        } else if (g_t < 0 && g_load != LOAD_NONE && g_load != LOAD_TRAN) {
            check_accepted("operating point");
        } else if (g_t >= 0 && g_restore) {           /* retry of a rejected point: all unknowns 1..g_max */
            for (int i = 1; i <= g_max; i++) if (!isnan(g_acc[i])) x[i] = g_acc[i];
            n_restore++;
        }
        g_t = info->abstime;
        for (int k = 0; k < g_n; k++) g_prev[g_idx[k]] = x[g_idx[k]];
    } else if (load == LOAD_SMALL_SIGNAL && g_load == LOAD_DC) {
        check_accepted("operating point");
    }
    if (load != LOAD_TRAN) g_t = -1;                   /* a later transient starts afresh */
    g_load = load;

    /* change this iterate where needed */
    memset(&g_changes, 0, sizeof g_changes);
    g_changes.time = load == LOAD_TRAN ? info->abstime : -1;
    int bad = 0;
    for (int k = 0; k < g_n; k++) {
        int i = g_idx[k]; double raw = x[i], v = raw; int kind = KEPT;
        if (isnan(v)) { v = g_good[i]; n_nan++; bad = 1; kind = NAN_REPLACED; }
        if (load == LOAD_TRAN && g_dv > 0 && !isnan(g_prev[i])) {
            double d = v - g_prev[i];
            if (d > g_dv) { v = g_prev[i] + g_dv; n_limit++; if (kind == KEPT) kind = LIMITED; }
            else if (d < -g_dv) { v = g_prev[i] - g_dv; n_limit++; if (kind == KEPT) kind = LIMITED; }
        }
        if (v < g_lo) { v = g_lo; n_clamp++; bad = 1; if (kind != NAN_REPLACED) kind = CLAMPED; }
        else if (v > g_hi) { v = g_hi; n_clamp++; bad = 1; if (kind != NAN_REPLACED) kind = CLAMPED; }
        if (kind != KEPT) note_change(i, kind, raw, v);
        x[i] = v;
    }
    for (int i = 1; i <= g_max; i++) {                 /* unknowns that no OSDI device touches */
        if (isnan(x[i])) { note_change(i, NAN_REPLACED, x[i], g_good[i]); x[i] = g_good[i]; n_nan++; bad = 1; }
    }
    for (int k = 0; k < g_n; k++) g_prev[g_idx[k]] = x[g_idx[k]];
    memcpy(g_last + 1, x + 1, g_max * sizeof(double));
    if (!bad) memcpy(g_good + 1, x + 1, g_max * sizeof(double));
}

static uint32_t wrap(int s, void *h, void *inst, void *model, SimInfo *info) {
    Descriptor *d = slot_desc[s];
    uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
    if (!g_first) g_first = inst;
    if (inst == g_first) guard(info->prev_solve, info);
    for (uint32_t i = 0; i < d->num_nodes; i++)
        if (!d->nodes[i].is_flow) add_node((int)map[i], h, d->nodes[i].name, i >= d->num_terminals);
    return slot_eval[s](h, inst, model, info);
}
#define W(k) static uint32_t w##k(void *h, void *i, void *m, SimInfo *s) { return wrap(k, h, i, m, s); }
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7) W(8) W(9) W(10) W(11) W(12) W(13) W(14) W(15)
static eval_fn wrappers[NSLOT] = {w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15};

/* the last point of a run has no later load, so it is judged here */
__attribute__((destructor)) static void report(void) {
    if (g_changes.changed)
        fail(g_changes.time >= 0 ? "last iterate of the run changed, at the final time point or a failed one"
                                 : "last iterate of the run changed, at an operating point");
    counters();
}

void *dlopen(const char *file, int flags) {
    static void *(*real)(const char *, int);
    if (!real) {
        real = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
        char *e;
        if ((e = getenv("OSDI_GUARD_LO"))) g_lo = atof(e);
        if ((e = getenv("OSDI_GUARD_HI"))) g_hi = atof(e);
        if ((e = getenv("OSDI_GUARD_DV"))) g_dv = atof(e);
        if ((e = getenv("OSDI_GUARD_RESTORE"))) g_restore = atoi(e);
        if ((e = getenv("OSDI_GUARD_VERBOSE"))) g_verbose = atoi(e);
    }
    void *hd = real(file, flags);
    if (!hd || !file || !strstr(file, ".osdi")) return hd;
    uint32_t *num = dlsym(hd, "OSDI_NUM_DESCRIPTORS"), *size = dlsym(hd, "OSDI_DESCRIPTOR_SIZE");
    char *descs = dlsym(hd, "OSDI_DESCRIPTORS");
    if (!num || !size || !descs) return hd;
    long pg = sysconf(_SC_PAGESIZE);
    for (uint32_t k = 0; k < *num && nslots < NSLOT; k++) {
        Descriptor *d = (Descriptor *)(descs + (size_t)k * *size);
        uintptr_t a = (uintptr_t)&d->eval & ~(uintptr_t)(pg - 1);
        if (mprotect((void *)a, 2 * pg, PROT_READ | PROT_WRITE)) { perror("osdi_guard: mprotect"); continue; }
        slot_desc[nslots] = d; slot_eval[nslots] = d->eval; d->eval = wrappers[nslots]; nslots++;
    }
    return hd;
}
