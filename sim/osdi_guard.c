/*
 * ngspice 45 evaluates OSDI devices at the last Newton iterate in every mode. After a
 * failed iteration it shortens the step but keeps that iterate, and PSP103 has no voltage
 * limiting, so one runaway iterate at a clock edge grows to NaN and every retry fails
 * with "timestep too small". Built-in models restart from their stored history instead.
 *
 * Preloaded into ngspice, this wraps the eval() of every OSDI descriptor and, before the
 * first device of each Newton iteration: restarts a rejected time point from the last
 * accepted solution, limits each node's change to 1 V an iteration, clamps node voltages
 * to -1.5 V .. 4.8 V and replaces a NaN by the last sane value. A converged point is
 * unchanged as long as every true node voltage lies inside the clamp window.
 *
 * The descriptor layout is that of OSDI 0.4 as loaded by ngspice 45.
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
typedef uint32_t (*eval_fn)(void *, void *, void *, SimInfo *);

#define CALC_REACT_RESIDUAL 2u
#define NSLOT 16
static Descriptor *slot_desc[NSLOT];
static eval_fn slot_eval[NSLOT];
static int nslots;

static double g_lo = -1.5, g_hi = 4.8, g_dv = 1.0;
static int g_restore = 1, g_verbose;
static void *g_first;                 /* first OSDI instance loaded in every CKTload */
static int *g_idx; static int g_n, g_cap;   /* unknowns that are OSDI node voltages */
static char *g_seen; static int g_size, g_max;
static double *g_prev, *g_acc, *g_last, *g_good;
static double g_t = -1;
static long n_restore, n_limit, n_clamp, n_nan;

static void grow(int idx) {
    if (idx < g_size) return;
    int nn = 2 * idx + 64;
    g_seen = realloc(g_seen, nn);
    g_prev = realloc(g_prev, nn * sizeof(double)); g_acc = realloc(g_acc, nn * sizeof(double));
    g_last = realloc(g_last, nn * sizeof(double)); g_good = realloc(g_good, nn * sizeof(double));
    for (int k = g_size; k < nn; k++) { g_seen[k] = 0; g_prev[k] = g_acc[k] = g_last[k] = NAN; g_good[k] = 0.0; }
    g_size = nn;
}

static void add_node(int idx) {
    if (idx <= 0) return;               /* 0 is ground */
    grow(idx);
    if (g_seen[idx]) return;
    g_seen[idx] = 1;
    if (idx > g_max) g_max = idx;
    if (g_n == g_cap) { g_cap = 2 * g_cap + 64; g_idx = realloc(g_idx, g_cap * sizeof(int)); }
    g_idx[g_n++] = idx;
}

/* called once per Newton iteration, before any OSDI device is evaluated */
static void guard(double *x, SimInfo *info) {
    int tran = (info->flags & CALC_REACT_RESIDUAL) != 0;
    if (tran && info->abstime != g_t) {               /* a new attempt starts */
        if (g_t >= 0 && info->abstime > g_t) {        /* the previous attempt was accepted */
            memcpy(g_acc + 1, g_last + 1, g_max * sizeof(double));
        } else if (g_t >= 0 && g_restore) {           /* retry of a rejected point: all unknowns 1..g_max */
            for (int i = 1; i <= g_max; i++) if (!isnan(g_acc[i])) x[i] = g_acc[i];
            n_restore++;
        }
        g_t = info->abstime;
        for (int k = 0; k < g_n; k++) g_prev[g_idx[k]] = x[g_idx[k]];
    }
    int bad = 0;
    for (int k = 0; k < g_n; k++) {
        int i = g_idx[k]; double v = x[i];
        if (isnan(v)) { v = g_good[i]; n_nan++; bad = 1; }
        if (tran && g_dv > 0 && !isnan(g_prev[i])) {
            double d = v - g_prev[i];
            if (d > g_dv) { v = g_prev[i] + g_dv; n_limit++; }
            else if (d < -g_dv) { v = g_prev[i] - g_dv; n_limit++; }
        }
        if (v < g_lo) { v = g_lo; n_clamp++; bad = 1; }
        else if (v > g_hi) { v = g_hi; n_clamp++; bad = 1; }
        x[i] = v;
    }
    for (int i = 1; i <= g_max; i++) {                 /* unknowns that no OSDI device touches */
        if (isnan(x[i])) { x[i] = g_good[i]; n_nan++; bad = 1; }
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
        if (!d->nodes[i].is_flow) add_node((int)map[i]);
    return slot_eval[s](h, inst, model, info);
}
#define W(k) static uint32_t w##k(void *h, void *i, void *m, SimInfo *s) { return wrap(k, h, i, m, s); }
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7) W(8) W(9) W(10) W(11) W(12) W(13) W(14) W(15)
static eval_fn wrappers[NSLOT] = {w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15};

__attribute__((destructor)) static void report(void) {
    if (g_verbose && g_n)
        fprintf(stderr, "osdi_guard: nodes=%d restores=%ld limited=%ld clamped=%ld nan=%ld\n", g_n, n_restore, n_limit, n_clamp, n_nan);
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
