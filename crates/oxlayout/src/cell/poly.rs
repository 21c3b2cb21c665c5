use std::collections::BTreeMap;

use crate::geom::{apart, Kind, Rect};
use crate::source::Source;

use super::diffusion::{Drawn, Gate};
use super::rows::RowLimits;
use super::sets::Sets;
use super::wiring::Reserved;
use super::{Builder, GenError, Row};

/// Steps of the contact search before the cell is given up.
pub(crate) const CONTACT_STEPS: usize = 200_000;

/// Where the contact search looks first.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Prefer {
    /// between the rows
    Middle,
    /// on the rail side of a row
    Outside,
}

/// Which contact position is tried first: on a column, where its li1 pad takes one grid
/// node, or over the gate, where the pad takes the two nodes beside it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Pad {
    Column,
    Gate,
}

/// A gate contact and the grid nodes its li1 pad covers, as (column, track).
#[derive(Clone, Debug)]
pub(crate) struct PolyContact {
    pub net: String,
    pub nodes: Vec<(i64, i64)>,
}

/// Gates of one net joined by one poly bar: neighbouring fingers of a row, and gates above
/// each other in the two rows.
#[derive(Clone, Debug)]
pub(crate) struct Cluster {
    pub net: String,
    pub gates: Vec<usize>,
}

/// One way to contact a cluster: a bar on a track with the contact somewhere on it.
#[derive(Clone, Debug)]
pub(crate) struct Site {
    pub track: i64,
    pub x: i64,
    pub poly: Vec<Rect>,
    pub cut: Rect,
    pub li: Rect,
    pub npc: Rect,
    pub nodes: Vec<(i64, i64)>,
    rank: (u8, i64, u8),
}

/// Shapes of one net may touch, and then merge; otherwise they keep the rule's spacing too.
fn joined_or_apart(a: &Rect, b: &Rect, gap: i64) -> bool {
    let touching = a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    touching || apart(a, b, gap)
}

/// Joins gates of one net that are neighbouring fingers of a row or sit above each other.
pub(crate) fn clusters(gates: &[Gate], pitch: i64, merge: bool) -> Vec<Cluster> {
    let mut group = Sets::new(gates.len());
    if merge {
        for a in 0..gates.len() {
            for b in a + 1..gates.len() {
                let (ga, gb) = (&gates[a], &gates[b]);
                if ga.net != gb.net {
                    continue;
                }
                let neighbours =
                    ga.row == gb.row && (ga.x - gb.x).abs() == pitch && ga.channel.y0 == gb.channel.y0 && ga.channel.y1 == gb.channel.y1;
                let stacked = ga.row != gb.row && ga.x == gb.x;
                if neighbours || stacked {
                    group.join(a, b);
                }
            }
        }
    }
    let mut out: Vec<Cluster> = Vec::new();
    let mut index: BTreeMap<usize, usize> = BTreeMap::new();
    for gate in 0..gates.len() {
        let root = group.find(gate);
        let slot = *index.entry(root).or_insert_with(|| {
            out.push(Cluster { net: gates[gate].net.clone(), gates: Vec::new() });
            out.len() - 1
        });
        out[slot].gates.push(gate);
    }
    out
}

/// Rule values and fixed shapes that every contact site is checked against.
pub(crate) struct Field<'a> {
    pub limits: &'a RowLimits,
    pub gates: &'a [Gate],
    pub drawn: &'a Drawn,
    pub reserved: &'a Reserved,
    pub columns: i64,
    pub width: i64,
    pub height: i64,
    pub tracks: i64,
    pub first_column: i64,
    pub pitch: i64,
    pub track_pitch: i64,
    pub first_track: i64,
    pub poly_to_diff: i64,
    pub cut_to_diff: i64,
    pub cut_to_pdiff: i64,
    pub cut_gap: i64,
    pub li_gap: i64,
    pub pinned: Option<i64>,
}

impl Field<'_> {
    fn track_y(&self, track: i64) -> i64 {
        self.first_track + self.track_pitch * track
    }

    /// Every site of a cluster that the fixed shapes allow, best first.
    pub fn sites(&self, cluster: &Cluster, prefer: Prefer, pad_first: Pad) -> Vec<Site> {
        let limits = self.limits;
        let members: Vec<&Gate> = cluster.gates.iter().map(|g| &self.gates[*g]).collect();
        let both_rows = members.iter().any(|g| g.row == Row::N) && members.iter().any(|g| g.row == Row::P);
        let mut positions: Vec<(i64, u8)> = Vec::new();
        let (low_x, high_x) = (members.iter().map(|g| g.x).min().unwrap(), members.iter().map(|g| g.x).max().unwrap());
        for gate in &members {
            for (x, rank) in [(gate.x, 0), (gate.x - self.pitch / 2, 1), (gate.x + self.pitch / 2, 1)] {
                let between = x > low_x && x < high_x;
                let rank = if pad_first == Pad::Column { 1 - rank } else { rank };
                let rank = if members.len() > 1 && between { 0 } else { rank + u8::from(members.len() > 1) };
                if !positions.iter().any(|(p, _)| *p == x) {
                    positions.push((x, rank));
                }
            }
        }
        let mut out = Vec::new();
        for track in 1..self.tracks - 1 {
            let y = self.track_y(track);
            let pad = |x: i64| Rect::centred(x, y, limits.half_cut + limits.poly_enclosure, limits.half_cut + limits.poly_end_enclosure);
            let above = members.iter().all(|g| y > g.channel.y1);
            let below = members.iter().all(|g| y < g.channel.y0);
            let middle = members.iter().all(|g| if g.row == Row::N { y > g.channel.y1 } else { y < g.channel.y0 });
            if both_rows && !middle || !both_rows && !above && !below {
                continue;
            }
            let region = if middle { 0 } else { 1 };
            let region = if prefer == Prefer::Middle { region } else { 1 - region };
            // distance from the row, in tracks
            let reach = members
                .iter()
                .map(|g| if y > g.channel.y1 { (y - g.channel.y1) / self.track_pitch } else { (g.channel.y0 - y) / self.track_pitch })
                .max()
                .unwrap();
            for (x, position_rank) in &positions {
                if let Some(column) = self.pinned {
                    if *x != self.first_column + column * self.pitch {
                        continue;
                    }
                }
                let pad = pad(*x);
                let bar = Rect::new(pad.x0.min(low_x - limits.half_gate), pad.y0, pad.x1.max(high_x + limits.half_gate), pad.y1);
                let mut poly = vec![bar];
                for gate in &members {
                    if bar.y0 >= gate.poly.y1 {
                        poly.push(Rect::new(gate.x - limits.half_gate, gate.poly.y1, gate.x + limits.half_gate, bar.y1));
                    } else if bar.y1 <= gate.poly.y0 {
                        poly.push(Rect::new(gate.x - limits.half_gate, bar.y0, gate.x + limits.half_gate, gate.poly.y0));
                    }
                }
                let cut = Rect::centred(*x, y, limits.half_cut, limits.half_cut);
                let li = Rect::centred(*x, y, limits.half_cut + limits.li_extension, limits.half_cut);
                let npc = Rect::centred(*x, y, limits.half_cut + limits.npc_enclosure, limits.half_cut + limits.npc_enclosure);
                let offset = *x - self.first_column;
                let column = offset.div_euclid(self.pitch);
                let nodes =
                    if offset.rem_euclid(self.pitch) == 0 { vec![(column, track)] } else { vec![(column, track), (column + 1, track)] };
                let site = Site { track, x: *x, poly, cut, li, npc, nodes, rank: (region, reach, *position_rank) };
                if self.fits(&site, cluster) {
                    out.push(site);
                }
            }
        }
        out.sort_by_key(|site| (site.rank, site.track, site.x));
        out
    }

    /// A site against the cell's edges and everything drawn before the contacts.
    fn fits(&self, site: &Site, cluster: &Cluster) -> bool {
        let limits = self.limits;
        let edge_poly = (limits.poly_gap + 1) / 2;
        for rect in &site.poly {
            if rect.x0 < edge_poly || rect.x1 > self.width - edge_poly || rect.y0 < edge_poly || rect.y1 > self.height - edge_poly {
                return false;
            }
            for (index, gate) in self.gates.iter().enumerate() {
                if cluster.gates.contains(&index) {
                    continue;
                }
                let clear = if gate.net == cluster.net {
                    joined_or_apart(rect, &gate.poly, limits.poly_gap)
                } else {
                    apart(rect, &gate.poly, limits.poly_gap)
                };
                if !clear {
                    return false;
                }
            }
            for (_, diffusion) in &self.drawn.diffusion {
                if !apart(rect, diffusion, self.poly_to_diff) {
                    return false;
                }
            }
        }
        for (row, diffusion) in &self.drawn.diffusion {
            let gap = if *row == Row::P { self.cut_to_pdiff } else { self.cut_to_diff };
            if !apart(&site.cut, diffusion, gap) {
                return false;
            }
        }
        let half_li_gap = (self.li_gap + 1) / 2;
        if site.li.x0 < half_li_gap || site.li.x1 > self.width - half_li_gap {
            return false;
        }
        for (net, li) in &self.reserved.li {
            if net != &cluster.net && !apart(&site.li, li, self.li_gap) {
                return false;
            }
        }
        for node in &site.nodes {
            if node.0 < 0 || node.0 >= self.columns {
                return false;
            }
            if let Some(owner) = self.reserved.nodes.get(node) {
                if owner != &cluster.net {
                    return false;
                }
            }
        }
        true
    }
}

/// Two sites that can both be drawn. Sites of one net may also touch.
fn compatible(a: &Site, b: &Site, same_net: bool, limits: &RowLimits, cut_gap: i64, li_gap: i64) -> bool {
    if same_net {
        return a.poly.iter().all(|p| b.poly.iter().all(|q| joined_or_apart(p, q, limits.poly_gap)))
            && joined_or_apart(&a.li, &b.li, li_gap)
            && joined_or_apart(&a.cut, &b.cut, cut_gap);
    }
    a.poly.iter().all(|p| b.poly.iter().all(|q| apart(p, q, limits.poly_gap)))
        && apart(&a.li, &b.li, li_gap)
        && apart(&a.cut, &b.cut, cut_gap)
        && a.nodes.iter().all(|n| !b.nodes.contains(n))
}

/// Picks a site for every cluster so that no two clash, by depth-first search with the
/// most constrained cluster first. Gives the chosen site of each cluster.
pub(crate) fn search(builder: &Builder, field: &Field, clusters: &[Cluster], options: &[Vec<Site>]) -> Result<Vec<usize>, GenError> {
    for (cluster, sites) in clusters.iter().zip(options) {
        if sites.is_empty() {
            let gate = &field.gates[cluster.gates[0]];
            return Err(builder.net_error(
                &cluster.net,
                format!("no room for a poly contact on the gate between columns {} and {}", gate.column, gate.column + 1),
            ));
        }
    }
    let mut order: Vec<usize> = (0..clusters.len()).collect();
    order.sort_by_key(|c| (options[*c].len(), field.gates[clusters[*c].gates[0]].x));

    let mut chosen: Vec<usize> = vec![0; clusters.len()];
    let mut next: Vec<usize> = vec![0; clusters.len()];
    let mut depth = 0;
    let mut deepest = 0;
    let mut steps = 0;
    while depth < order.len() {
        let cluster = order[depth];
        let mut placed = false;
        while next[depth] < options[cluster].len() {
            steps += 1;
            if steps > CONTACT_STEPS {
                return Err(builder.error(format!("the poly contact search passed its bound of {CONTACT_STEPS} steps")));
            }
            let candidate = &options[cluster][next[depth]];
            next[depth] += 1;
            let clash = order[..depth].iter().any(|other| {
                let same_net = clusters[*other].net == clusters[cluster].net;
                !compatible(candidate, &options[*other][chosen[*other]], same_net, field.limits, field.cut_gap, field.li_gap)
            });
            if !clash {
                chosen[cluster] = next[depth] - 1;
                placed = true;
                break;
            }
        }
        if placed {
            depth += 1;
            deepest = deepest.max(depth);
            if depth < order.len() {
                next[depth] = 0;
            }
        } else {
            if depth == 0 {
                let stuck = &clusters[order[deepest.min(order.len() - 1)]];
                let gate = &field.gates[stuck.gates[0]];
                return Err(builder.net_error(
                    &stuck.net,
                    format!(
                        "the gate between columns {} and {} finds no poly contact clear of its neighbours'",
                        gate.column,
                        gate.column + 1
                    ),
                ));
            }
            depth -= 1;
        }
    }
    Ok(chosen)
}

/// Places and draws a poly contact for every cluster of gates.
pub(crate) fn draw(
    builder: &mut Builder,
    source: &Source,
    limits: &RowLimits,
    drawn: &Drawn,
    reserved: &Reserved,
    columns: i64,
    prefer: Prefer,
    pad_first: Pad,
) -> Result<Vec<PolyContact>, GenError> {
    let template = builder.rules.template.clone();
    for (net, column) in &source.poly_contacts {
        if *column < 1 || *column > columns - 2 {
            return Err(builder.net_error(net, format!("poly contact column {column} is too near the cell side")));
        }
    }
    let mut field = Field {
        limits,
        gates: &drawn.gates,
        drawn,
        reserved,
        columns,
        width: columns * template.site_width,
        height: template.height,
        tracks: template.tracks,
        first_column: template.first_column,
        pitch: template.column_pitch,
        track_pitch: template.track_pitch,
        first_track: template.first_track,
        poly_to_diff: builder.rule("poly.4")?,
        cut_to_diff: builder.rule("licon.14")?,
        cut_to_pdiff: builder.rule("licon.9")? + builder.rule("psd.5a")?,
        cut_gap: builder.rule("licon.2")?,
        li_gap: builder.rule("li.3")?,
        pinned: None,
    };

    // neighbouring fingers share a bar where they can; otherwise every gate has its own contact
    let mut outcome = Err(builder.error("the cell has no gates"));
    for merge in [true, false] {
        let clusters = clusters(&drawn.gates, field.pitch, merge);
        let mut options = Vec::new();
        for cluster in &clusters {
            field.pinned = source.poly_contacts.get(&cluster.net).copied();
            options.push(field.sites(cluster, prefer, pad_first));
        }
        field.pinned = None;
        match search(builder, &field, &clusters, &options) {
            Ok(chosen) => {
                outcome = Ok((clusters, options, chosen));
                break;
            }
            Err(error) => {
                if merge {
                    outcome = Err(error);
                }
            }
        }
    }
    let (clusters, options, chosen) = outcome?;

    for gate in &drawn.gates {
        builder.add(Kind::Poly, gate.poly, Some(&gate.net));
    }
    let mut contacts = Vec::new();
    let mut npcs: Vec<Rect> = Vec::new();
    for (index, cluster) in clusters.iter().enumerate() {
        let site = &options[index][chosen[index]];
        for rect in &site.poly {
            builder.add(Kind::Poly, *rect, Some(&cluster.net));
        }
        builder.add(Kind::Polyc, site.cut, Some(&cluster.net));
        builder.add(Kind::Li1, site.li, Some(&cluster.net));
        npcs.push(site.npc);
        contacts.push(PolyContact { net: cluster.net.clone(), nodes: site.nodes.clone() });
    }

    // npc closer than npc.2 is merged over the gap
    npcs.sort();
    let mut bridges = Vec::new();
    for (i, a) in npcs.iter().enumerate() {
        for b in &npcs[i + 1..] {
            if !apart(a, b, limits.npc_gap) && !a.overlaps(b) {
                bridges.push(a.union(b));
            }
        }
    }
    let npc_to_contact = builder.rule("licon.4")?;
    for rect in npcs.iter().chain(&bridges) {
        builder.add(Kind::Npc, *rect, None);
        for cut in &drawn.cuts {
            if !apart(rect, cut, npc_to_contact) {
                return Err(builder.error(format!("a poly contact's npc comes within licon.4 of the diffusion contact at {cut}")));
            }
        }
    }
    Ok(contacts)
}
